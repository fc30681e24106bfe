# Margin spread over board and package

The byte's trained margin and eye height are evaluated on the bit-by-bit model over an L27
orthogonal array and a Monte Carlo of four board factors, at tt, ss and ff with wire loads
at 1 and 2. Every board is trained again before it is measured, as the product retrains on
every board. The training used for every array run and every Monte Carlo sample is the
model's own: the phase is the centre of its noise-free scan, VREF the middle of the passing
codes there, and the trims and DFE tap are those the logic finds. Section 4 compares it
with the byte logic trained under cocotb. A regression on the 27 array runs is evaluated
at the Monte Carlo samples' factor values and compared with the Monte Carlo.

The margin is twice the smaller distance from the trained instant to the 1e-12 walls of
the bathtub. The eye height is the vertical opening at the trained instant at the slicer
input, without noise or jitter, with each DFE branch taken apart. Both are taken for the
worst bit on the worse channel, each on its own.

## 1 Factors and cases

Each factor has three levels in the array, nominal times (1 - range), 1 and (1 + range).
The Monte Carlo draws the same factors independently from normal distributions with the
range at 3 sigma, 1000 samples from the seed name `spread/monte-carlo`. The array is the one
that pyDOE3 names L27(2^1 3^12), which holds the 13 three-level columns of the standard
L27(3^13). The factors and their columns are listed below.

| Factor | Nominal | Range | Column |
|---|---|---|---|
| board stripline impedance (`strip`) | stripline impedance | ±15% | 1 |
| package trace impedance (`package`) | package impedance | ±20% | 2 |
| controller termination, 60 ohm (`term`) | 60 ohm | ±15% | 5 |
| DRAM driver, 40 ohm (`drive`) | 40 ohm | ±10% | 9 |

Each case has its own characterisation, and with it its own noise at the slicer input.
The logic-trained margin at nominal is that of the model bench run that wrote the parameter
file.

| Corner | Wire | Noise (mV rms) | Nominal margin, logic training (UI) | Parameter file |
|---|---|---|---|---|
| tt | 1 | 1.99 | 0.685 | params/params_tt_wire1.param |
| tt | 2 | 1.96 | 0.540 | params/params_tt_wire2.param |
| ss | 1 | 2.34 | 0.454 | params/params_ss_wire1.param |
| ss | 2 | missing | missing | missing |
| ff | 1 | 1.73 | 0.659 | params/params_ff_wire1.param |
| ff | 2 | 1.72 | 0.683 | params/params_ff_wire2.param |

## 2 Regression against Monte Carlo

The regression holds a constant and the linear and quadratic main effects of the four
factors, nine coefficients fitted to the 27 runs by least squares. Its statistics at the
Monte Carlo samples are given beside those of the Monte Carlo itself, with the range of
the 27 runs and the rms residual of the fit on them (model estimates at each case's noise and 0.5 ps rms random jitter, from the tree of commit 4d54166, 8b619a3). A difference is
the regression's figure less the Monte Carlo's, in percent of the latter.

| Corner | Wire | Figure | MC mean | Reg. mean | Diff. (%) | MC std | Reg. std | Diff. (%) | MC min | Reg. min | MC max | Reg. max | L27 min | L27 max | Fit residual |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | Trained margin (UI) | 0.7321 | 0.7335 | +0.2 | 0.0061 | 0.0041 | -33.5 | 0.7034 | 0.7117 | 0.7531 | 0.7424 | 0.6882 | 0.7517 | 0.0092 |
| tt | 1 | Eye height (mV) | 229.6 | 229.9 | +0.1 | 5.3 | 5.2 | -3.2 | 208.9 | 210.7 | 245.8 | 245.8 | 190.3 | 258.8 | 4.5 |
| tt | 2 | Trained margin (UI) | 0.6756 | 0.6764 | +0.1 | 0.0063 | 0.0039 | -37.8 | 0.6536 | 0.6525 | 0.6969 | 0.6852 | 0.6320 | 0.7028 | 0.0093 |
| tt | 2 | Eye height (mV) | 227.3 | 226.8 | -0.2 | 5.4 | 5.0 | -7.6 | 208.8 | 207.9 | 243.8 | 241.9 | 189.6 | 254.6 | 4.3 |
| ss | 1 | Trained margin (UI) | 0.6523 | 0.6499 | -0.4 | 0.0088 | 0.0069 | -20.9 | 0.5974 | 0.6189 | 0.6716 | 0.6648 | 0.5869 | 0.6800 | 0.0145 |
| ss | 1 | Eye height (mV) | 231.6 | 231.2 | -0.2 | 5.6 | 5.6 | +0.5 | 211.5 | 207.3 | 251.8 | 248.9 | 197.7 | 264.2 | 5.0 |
| ff | 1 | Trained margin (UI) | 0.7499 | 0.7482 | -0.2 | 0.0082 | 0.0063 | -22.5 | 0.7135 | 0.7180 | 0.7748 | 0.7699 | 0.6938 | 0.7825 | 0.0094 |
| ff | 1 | Eye height (mV) | 228.0 | 228.0 | -0.0 | 5.8 | 5.5 | -5.3 | 202.4 | 208.0 | 243.6 | 242.4 | 181.9 | 253.8 | 4.1 |
| ff | 2 | Trained margin (UI) | 0.7487 | 0.7510 | +0.3 | 0.0088 | 0.0068 | -22.6 | 0.7094 | 0.7160 | 0.7725 | 0.7708 | 0.6896 | 0.7767 | 0.0089 |
| ff | 2 | Eye height (mV) | 227.6 | 228.0 | +0.2 | 5.8 | 5.5 | -4.8 | 201.9 | 207.7 | 242.9 | 242.3 | 181.4 | 253.3 | 4.1 |

## 3 Factor effects

The mean trained margin of the nine array runs at each level of a factor is given below, in UI
(model estimates at each case's noise and 0.5 ps rms random jitter, from the tree of commit 4d54166, 8b619a3). doc/margin_scan.png draws these means with those of the eye height.

| Corner | Wire | Factor | Low | Nominal | High |
|---|---|---|---|---|---|
| tt | 1 | strip | 0.711 | 0.724 | 0.730 |
| tt | 1 | package | 0.714 | 0.730 | 0.721 |
| tt | 1 | term | 0.722 | 0.725 | 0.717 |
| tt | 1 | drive | 0.724 | 0.721 | 0.719 |
| tt | 2 | strip | 0.655 | 0.668 | 0.673 |
| tt | 2 | package | 0.659 | 0.674 | 0.662 |
| tt | 2 | term | 0.666 | 0.668 | 0.661 |
| tt | 2 | drive | 0.668 | 0.664 | 0.663 |
| ss | 1 | strip | 0.630 | 0.637 | 0.637 |
| ss | 1 | package | 0.621 | 0.644 | 0.639 |
| ss | 1 | term | 0.648 | 0.638 | 0.618 |
| ss | 1 | drive | 0.627 | 0.638 | 0.640 |
| ff | 1 | strip | 0.725 | 0.743 | 0.760 |
| ff | 1 | package | 0.744 | 0.748 | 0.735 |
| ff | 1 | term | 0.743 | 0.744 | 0.741 |
| ff | 1 | drive | 0.746 | 0.742 | 0.740 |
| ff | 2 | strip | 0.720 | 0.742 | 0.758 |
| ff | 2 | package | 0.740 | 0.748 | 0.733 |
| ff | 2 | term | 0.739 | 0.744 | 0.737 |
| ff | 2 | drive | 0.744 | 0.739 | 0.738 |

## 4 Logic training against the model's

At nominal and at array runs 1, 14 and 27 of every case, the byte logic was also trained under
cocotb on the model of the same board, and both sets of codes were measured the same way
(model estimates at each case's noise and 0.5 ps rms random jitter, from the tree of commit 4d54166). A difference is the model training's figure less
the logic training's. The CPU time of the logic training covers both channels, Icarus included.

| Corner | Wire | Run | Margin, logic (UI) | Margin, model (UI) | Diff. (UI) | Height, logic (mV) | Height, model (mV) | Diff. (mV) | Logic training (CPU s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | nominal | 0.685 | 0.737 | +0.052 | 228.2 | 231.2 | +3.0 | 38 |
| tt | 1 | 1 | 0.681 | 0.722 | +0.041 | 212.9 | 213.0 | +0.1 | 39 |
| tt | 1 | 14 | 0.701 | 0.741 | +0.040 | 237.9 | 240.3 | +2.4 | 34 |
| tt | 1 | 27 | 0.665 | 0.713 | +0.047 | 258.5 | 258.8 | +0.3 | 35 |
| ss | 1 | nominal | 0.454 | 0.655 | +0.201 | 227.5 | 233.8 | +6.4 | 29 |
| ss | 1 | 1 | 0.443 | 0.641 | +0.197 | 208.1 | 214.0 | +5.9 | 37 |
| ss | 1 | 14 | 0.439 | 0.635 | +0.196 | 240.1 | 242.4 | +2.2 | 32 |
| ss | 1 | 27 | 0.431 | 0.587 | +0.156 | 260.0 | 264.2 | +4.2 | 32 |
| ff | 1 | nominal | 0.659 | 0.750 | +0.091 | 229.3 | 229.3 | +0.0 | 30 |
| ff | 1 | 1 | 0.621 | 0.737 | +0.116 | 211.0 | 211.9 | +0.9 | 25 |
| ff | 1 | 14 | 0.683 | 0.740 | +0.057 | 238.1 | 235.7 | -2.4 | 25 |
| ff | 1 | 27 | 0.723 | 0.758 | +0.035 | 256.4 | 253.8 | -2.6 | 23 |
| tt | 2 | nominal | 0.540 | 0.667 | +0.127 | 221.1 | 226.9 | +5.8 | 24 |
| tt | 2 | 1 | 0.538 | 0.662 | +0.124 | 205.9 | 211.0 | +5.1 | 23 |
| tt | 2 | 14 | 0.524 | 0.677 | +0.152 | 230.2 | 236.2 | +6.1 | 22 |
| tt | 2 | 27 | 0.530 | 0.652 | +0.123 | 245.9 | 254.6 | +8.7 | 21 |
| ff | 2 | nominal | 0.683 | 0.753 | +0.070 | 228.4 | 228.9 | +0.5 | 21 |
| ff | 2 | 1 | 0.645 | 0.735 | +0.090 | 210.3 | 211.5 | +1.2 | 23 |
| ff | 2 | 14 | 0.703 | 0.752 | +0.049 | 235.4 | 237.7 | +2.3 | 23 |
| ff | 2 | 27 | 0.705 | 0.761 | +0.057 | 255.8 | 253.3 | -2.5 | 22 |

The logic training took 28 CPU s a board on average, so the 5000 Monte Carlo boards
of the cases run would take about 39 CPU hours with it. The model's training and the
measurement of both channels took 2.6 CPU s a board.

## 5 Cases not run

These cases have no figures:

- ss wire 2: the characterisation stopped, the command of bench model exited with 1: mixer_decks.MeasureError: 0 edges near 887.3 ps, expected one

## 6 Files

Every folder `<corner>_wire<w>/` holds `nominal.csv`, `l27.csv` and `mc.csv`, one row a board
with its coded factor values, scales and figures, and beside each a `.txt` with the tree and
run time. `check.csv` holds the training comparison. `params/` holds each case's
parameter file, generated by `benches/spread.py params` through the model bench, with
its `command.txt`, `console.log` and the bench's `command.log`. `command.txt` and
`console.log` here are those of the run that wrote the results.

The stages of `make spread` are listed below.

```
benches/spread.py params --missing   # model bench of cases never tried, about 5 CPU min each
benches/spread.py run                # nominal, array and Monte Carlo on the model
benches/spread.py check              # cocotb training at nominal and array runs 1, 14, 27
doc/plots/margin_scan.py runs/spread # doc/margin_scan.png
benches/spread.py table              # this file; fails while a case is missing
```

`benches/spread.py params` without `--missing` characterises every case again, and `--force`
makes `run` and `check` redo complete result files.
