Crossed corners
===============

The three locked corners move process, supply, temperature and the IP's
passives together: ss is slow, low, hot and high-ohmic, and ff the opposite.
The specification allows the supply 0.7 V within 5%, the temperature 0 to 100 C
and the resistors and capacitors 15% either way independent of the transistors.
``make crossed`` runs the short bench of each block once at four crossings of
these, listed in the table below. vddq moves with vdd, and cfac with rfac.

==================== ======= ======== ============ ===========
Crossing             Process Temp     vdd, vddq    rfac, cfac
==================== ======= ======== ============ ===========
slow_cold            ss      0 C      0.665 V      1.15
fast_hot_low         ff      100 C    0.665 V      0.85
slow_passives_low    ss      100 C    0.665 V      0.85
fast_passives_high   ff      0 C      0.735 V      1.15
==================== ======= ======== ============ ===========

1 Running
---------

``make crossed BENCHES="slicer zq"`` starts one ``signoff sim`` a crossing and
bench, with the crossing given as ``--corner`` for the model card and
``--at`` for the rest, up to ``DQ_JOBS`` of them at once with one ngspice
process each. The command, signoff's output and the deck header of every run
are kept under runs/crossed/CROSSING/BENCH, and runs/crossed/README.md lists
every row with its figure and status. A run only counts when its header holds
the crossing's model card, ``.temp`` and every ``.param``, which the script
checks. The supply sources were also read in one deck of each bench: the
slicer, preamp and zq decks take ``{vdd}`` or ``{vddq}`` from the header, and
the dfe deck carries the crossing's supply as a number.

Because ``--corner`` takes the place of each row's corners, rows stated at a
single corner are judged at every crossing as well. Such figures (the slicer
resolve time away from ss, the preamp power away from tt) are printed for
information only.

2 Results
---------

The slicer, zq, preamp and dfe benches ran at all four crossings on commit
1c22b0e. The table below gives the figures of the binding rows (schematic,
runs/crossed). Rows not listed were met at every crossing: the three dfe
rows read 0 at each, and the ZQ rows with forced comparator offset read 39.6
to 40.8 ohm with no end-code flag.

================ ============ ========== ============ ================== ===================
Row              Limit        slow_cold  fast_hot_low slow_passives_low  fast_passives_high
================ ============ ========== ============ ================== ===================
slicer_resolve   50 ps        37.19      28.17        39.64              23.55
zq_driver        36 to 44 ohm 40.15      39.85        39.79              40.82
preamp_gain      1.5 to 2.0   1.732      1.652        **1.486**          **2.026**
preamp_peak_gain 2.0          1.867      1.680        1.491              **2.253**
preamp_gain_flat 10 %         1.18       4.97         5.54               1.21
preamp_bandwidth 8 GHz        17.82      22.2         19.1               20.66
vref_tau         1 ns         0.784      0.509        0.584              0.659
vref_current     100 uA       59.61      80.93        80.45              66.08
================ ============ ========== ============ ================== ===================

The dfe bench drives the dfe_mux from slicer models whose delay is fixed at
its ss value (50 ps), so at a crossing only the dfe_mux, the deser and the
clock buffers move with it.

3 Preamp gain with the passives crossed
---------------------------------------

The preamp misses its DC gain at slow_passives_low (1.486, at least 1.5) and
at fast_passives_high (2.026, at most 2.0), and its peak gain at
fast_passives_high (2.253, at most 2.0). The bench and the probe in
runs/crossed/preamp_probe agree on the DC gain. The probe runs the preamp on
its own with an ideal vref and 4 fF on each output, and gives the stage gains
below (schematic, ``results.txt`` of that folder).

==================== ======== ======== ======== ======== =========
Case                 Stage 1  Stage 2  DC gain  Peak     Peak at
==================== ======== ======== ======== ======== =========
ss (rfac 1.15)       1.795    0.913    1.639    1.733    4.7 GHz
ss, R 1.00           1.738    0.908    1.578    1.622    4.7 GHz
slow_passives_low    1.664    0.893    1.486    1.493    3.8 GHz
ff (rfac 0.85)       1.971    0.929    1.832    1.875    6.3 GHz
ff, R 1.00           2.049    0.943    1.933    2.044    6.3 GHz
ff, R 1.15, C 0.85   2.120    0.956    2.026    2.097    5.3 GHz
fast_passives_high   2.120    0.956    2.026    2.215    5.6 GHz
==================== ======== ======== ======== ======== =========

Two effects add up. The first-stage load drop is a PTAT voltage that does not
depend on the resistors, so a low rfac raises the first-stage current (154 uA
a side at slow_passives_low against 116 uA at ss, from the drop over the
load). The load times the current stays fixed, but gm grows more slowly than
the current, so the first-stage gain falls by 3 to 4% for each 15% of rfac.
The locked corners hide this, because the low rfac comes with ff, where the
pair has gain to spare, and the high rfac with ss. The peaking comes from Cd1
across the first-stage degeneration. Its zero moves down with rfac times
cfac, so in the probe the peak over the DC gain rises from 2% at ff to 9% at
fast_passives_high. At ff process, 0 C and 0.735 V with nominal passives the
peak already reaches 2.044.

The case is listed and not mended. With Cd1 at 40 fF the probe shows no
peaking at any case, but the DC gain still spans 1.486 to 2.026
(``results_cd1_40f.txt``), more than the 1.5 to 2.0 window allows. A pair of
160 fins in place of 96 raises every gain by about 10% and trims the change
with rfac only from about 4% to 3% (``results_input_160_fins.txt``). A mend
therefore needs a first stage whose gain does not follow the resistors, and
it would change the receive equalisation that the lane and model rows were
met with, so the preamp is left as it stands and the case is listed as
``crossed_preamp_gain`` in ``signoff/pending``.

4 Mixer and model bench
-----------------------

The mixer and model benches ran at the four crossings on commit 9e594f6, with
the sine-law interpolator (``make crossed BENCHES="mixer model"``, one ngspice
process a run). The table below gives their rows (schematic; trained margin a
model estimate with the characterised noise and 0.5 ps rms random jitter).

==================== ============ ========== ============ ================== ===================
Row                  Limit        slow_cold  fast_hot_low slow_passives_low  fast_passives_high
==================== ============ ========== ============ ================== ===================
rx_mixer_step        1.5 ps       0.933      0.991        1.151              1.467
tx_mixer_step        1.5 ps       0.926      1.000        1.148              1.470
rx_mixer_inl         8 deg        3.74       3.51         7.57               3.88
tx_mixer_inl         8 deg        3.72       3.51         7.57               3.85
trained_margin       0.2 UI       0.569      0.686        0.517              not measured
==================== ============ ========== ============ ================== ===================

Both mixers are monotonic at every crossing. The largest step at
fast_passives_high (1.47 ps) sits within 2% of the limit, against 1.12 ps at
ff, and where in the sweep it falls was not examined. The mixer schedule uses
the delay guess of the process (ff, 90 ps) at fast_hot_low, and every code's
measured edge fell in its slot, so the guess held.

5 Slice check at fast_passives_high
-----------------------------------

The model bench at fast_passives_high stopped in the characterisation's check
of the whole receive slice. The operating point of that deck did not converge
in any of its three variants (1 Tohm shunt, 100 Gohm shunt, and ctrl released
from its .ic): ngspice gave up at the initial time point with the timestep too
small and named the bench clock node i. The other blocks of the characterisation
had run. The cause was not found, so trained_margin is not measured there, and
the case is listed as ``crossed_model_fast_passives_high`` in
``signoff/pending``.
