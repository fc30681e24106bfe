* ------------------------------------------------------------------------------
* channel.inc   channel parameters, ladders and bench parts
* ------------------------------------------------------------------------------
* Include after the corner header. Paths are relative to this file.

* parameters
.include stripline.param
.include package.param
.include ball.param
.include bench.param
.include branches.param

* ladders and tops
.include rlgc_section.sp
.include ball.sp
.include package.sp
.include stripline.sp
.include long.sp
.include short.sp

* bench parts
.include dram_driver.sp
.include aggressor_driver.sp
.include aggressor_rx.sp
.include dram_rx.sp
.include quad_clock.sp
.include word_clock.sp
.include zq_resistor.sp
