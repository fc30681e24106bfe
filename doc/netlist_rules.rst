Netlist rules
=============

1 Devices
---------

Every leaf in ``blocks/`` is one hand-written ngspice subcircuit on the ASAP7
BSIM-CMG cards. Devices are ``nmos_*`` and ``pmos_*`` (lvt, rvt or slvt) with
``l=20n`` and ``nfin=N``, and every instance name starts with ``N``.

Each device carries its diffusion by one rule, 27 nm of fin pitch by 54 nm of
contacted diffusion a fin, on source and drain alike.

.. code-block:: spice

   Nn1 d g s vss nmos_lvt l=20n nfin=4 asej={4*fin_a} adej={4*fin_a} psej={4*fin_p} pdej={4*fin_p}

``fin_a`` (1.458e-15 m²) and ``fin_p`` (0.108 µm) are set in
``blocks/top/rules.inc``, which every deck includes after the corner header.

2 Passives and wire load
------------------------

The kit has no resistor or capacitor devices, so the IP's resistors and
capacitors are ideal and scaled by the corner: ``R1 a b {600*rfac}``,
``C1 a vss {50f*cfac}``. Each local net carries ``{cw_local}`` (0.15 fF times
``wire``) to vss and each clock net ``{cw_clock}`` (1 fF times ``wire``). The
channel, the DRAM model and the external ZQ resistor are bench parts and are
never scaled.

3 Mismatch
----------

One device of each matched pair carries ``delvtrand={dvt_NAME}``, a subcircuit
parameter that defaults to 0. Benches draw it from a named seed with 10 mV
sigma. A positive value lowers that device's threshold.

4 Ports
-------

Ports follow the order of the block table in the architecture. A bus is
written out most significant bit first, so ``code[7:0]`` becomes
``code7 code6 ... code0``. Supplies are ``vdd`` (core), ``vddq`` (termination
and driver) and ``vss``.
