Margin spread
=============

The trained margin of the byte moves with the board it is soldered to. Four
board factors are varied on the bit-by-bit model, at each corner with wire
loads at 1 and 2, over an L27 orthogonal array and over a Monte Carlo of
1,000 samples. A regression fitted to the 27 array runs is then evaluated at
the Monte Carlo samples, after the method of the paper "System Co-Design and
Co-Analysis Approach to Implementing the XDR Memory System of the Cell
Broadband Engine Processor" (Section IV, Table 1). ``make spread`` runs
``benches/spread.py``, and runs/spread/README.md holds every table with the
run that made it.

1 Factors
---------

The factors and their ranges are listed below. The array takes each factor at
nominal and at nominal times (1 - range) and (1 + range). The Monte Carlo draws
the same factors independently from normal distributions with the range at
3 sigma, as the paper assumes independent normal channel parameters.

================================ ============ ========= ============
Factor                           Nominal      Range     L27 column
================================ ============ ========= ============
Board stripline impedance        as drawn     15%       1
Package trace impedance          as drawn     20%       2
Controller termination           60 ohm       15%       5
DRAM driver on reads             40 ohm       10%       9
================================ ============ ========= ============

An impedance scale multiplies the line's inductance and divides its
capacitance, so the delay and the loss resistance stay. The termination
scale moves the victim's characterised rx_term and the aggressors'
terminations together, and the drive scale moves all three DRAM drivers.
The array is the L27(3^13) of pyDOE3, which names it L27(2^1 3^12). No
two-factor interaction of columns 1, 2, 5 and 9 falls on the column of a
third, so the main effects are free of them.

2 Measurement
-------------

Each board is trained again before it is measured. Training the byte logic
under cocotb costs 28 CPU seconds a board (Section 4), so it was not run on
the 5,000 Monte Carlo boards. Every array run and every Monte Carlo sample
is trained instead by the model itself: the phase is the centre of its
noise-free scan, VREF is the middle of the codes that pass there, and the
trims and DFE tap are those that the logic finds. The figures are then taken
as the model bench takes them.

======================= ==========================================================
Figure                  Definition
======================= ==========================================================
Trained margin (UI)     twice the smaller distance from the trained instant to the
                        1e-12 walls of the bathtub, worst bit, worse channel
Eye height (mV)         vertical opening at the slicer input at the trained
                        instant, noise-free, each DFE branch apart, worst bit,
                        worse channel
======================= ==========================================================

Every figure below is a model estimate at the case's own characterised noise
(1.7 to 2.3 mV rms at the slicer input) and 0.5 ps rms random jitter.

3 Regression against Monte Carlo
--------------------------------

The regression holds a constant and the linear and quadratic main effects of
the four factors, nine coefficients fitted to the 27 runs by least squares.
Its mean and standard deviation at the 1,000 Monte Carlo samples are compared
below with those of the Monte Carlo itself. A difference is the regression's
figure less the Monte Carlo's, in percent of the latter. The figures come from
the run of commits 8b619a3 and 4d54166 in runs/spread/, where the minima,
maxima and the residual of each fit are given as well.

====== ==== ====================== ========= ========= ======== ========= ========= ========
Corner Wire Figure                 MC mean   Reg. mean Diff. %  MC std    Reg. std  Diff. %
====== ==== ====================== ========= ========= ======== ========= ========= ========
tt     1    Trained margin (UI)    0.7321    0.7335    +0.2     0.0061    0.0041    -33.5
tt     1    Eye height (mV)        229.6     229.9     +0.1     5.3       5.2       -3.2
tt     2    Trained margin (UI)    0.6756    0.6764    +0.1     0.0063    0.0039    -37.8
tt     2    Eye height (mV)        227.3     226.8     -0.2     5.4       5.0       -7.6
ss     1    Trained margin (UI)    0.6523    0.6499    -0.4     0.0088    0.0069    -20.9
ss     1    Eye height (mV)        231.6     231.2     -0.2     5.6       5.6       +0.5
ff     1    Trained margin (UI)    0.7499    0.7482    -0.2     0.0082    0.0063    -22.5
ff     1    Eye height (mV)        228.0     228.0     -0.0     5.8       5.5       -5.3
ff     2    Trained margin (UI)    0.7487    0.7510    +0.3     0.0088    0.0068    -22.6
ff     2    Eye height (mV)        227.6     228.0     +0.2     5.8       5.5       -4.8
====== ==== ====================== ========= ========= ======== ========= ========= ========

The means agree within 0.4% for both figures, inside the paper's 2%. The
deviation of the eye height agrees within 8%, and is outside the paper's 5%
at tt wire 2 (7.6%) and ff wire 1 (5.3%). The regression gives 21% to 38%
less deviation of the margin than the Monte Carlo. The margin is not a smooth
function of the factors. The phase codes lie 0.56 ps (0.008 UI) apart on
average, a step of the trained instant moves the margin by up to twice its
size, and the worst bit changes from board to board. The rms residual of the
fit on the 27 runs (0.009 to 0.015 UI) is as large as the Monte Carlo's
deviation, and that part of the spread can't be carried by a fit of main
effects. The Monte Carlo minimum of the margin was 0.597 UI at ss wire 1,
against 0.619 UI from the regression.

4 Model training against the logic's
------------------------------------

At nominal and at array runs 1, 14 and 27 of every case, the byte logic was
also trained under cocotb on the model of the same board, and both sets of
codes were measured in the same way. The differences below are the model
training's figure less the logic training's, over those four boards, from the
run of commit 4d54166 in runs/spread/ (check.csv).

====== ==== ======================== ======================== ===================
Corner Wire Margin difference (UI)   Height difference (mV)   Logic margin (UI)
====== ==== ======================== ======================== ===================
tt     1    +0.040 to +0.052         +0.1 to +3.0             0.665 to 0.701
tt     2    +0.123 to +0.152         +5.1 to +8.7             0.524 to 0.540
ss     1    +0.156 to +0.201         +2.2 to +6.4             0.431 to 0.454
ff     1    +0.035 to +0.116         -2.6 to +0.9             0.621 to 0.723
ff     2    +0.049 to +0.090         -2.5 to +2.3             0.645 to 0.705
====== ==== ======================== ======================== ===================

The logic-trained margins at nominal are those of the model bench to the last
digit (0.685, 0.540, 0.454, 0.659 and 0.683 UI), so both trainings are
measured alike. The model's training gives the larger margin on every board,
by up to 0.20 UI at ss, and the cause of that difference was not studied
here. The margins of Section 3 therefore belong to the model's training and
are not the product's trained margin. The eye heights are closer, within
9 mV. The logic training took 28 CPU s a board on average, so the 5,000 Monte
Carlo boards would have taken about 39 CPU hours with it, against 2.6 CPU s a
board for the model's training and measurement.

5 Factor effects
----------------

doc/margin_scan.png gives the mean of the nine array runs at each level of
each factor, for the trained margin and the eye height at every case, from
the run in runs/spread/. The eye height rises with the stripline impedance,
the termination and a stronger DRAM driver, by 13 to 22 mV across each range.
The package impedance gives its largest eye height near nominal at tt and ff,
and at ss the eye height rises with it by 20 mV. The margin moves by less
than 0.04 UI across any factor's range. It rises with the stripline impedance
at every case, and at ss falls by 0.03 UI from low to high termination.

6 Not run
---------

The characterisation at ss with doubled wire loads stops in the mixer's
converter (0 edges near 887.3 ps), so there is no parameter file and no spread
at ss wire 2. This is the open case wire2_converter_ss.

The logic was trained under cocotb at 20 boards only, for the cost given in
Section 4. The Monte Carlo and the array were both trained by the model, so
that the regression and the Monte Carlo are compared on one evaluation.
