* ------------------------------------------------------------------------------
* ball.sp   solder ball and via as a pi section
* ------------------------------------------------------------------------------

.subckt ball a b vss
Ca    a   vss  {ball_c/2}
Rs    a   m    {ball_r}
Ls    m   b    {ball_l}
Cb    b   vss  {ball_c/2}
.ends ball
