# LPTV model of the filter

The model in `model/lptv.py` treats the filter as a linear network whose
switches are conductances that follow the measured gate waveforms. One period
of the clock, 1/fc, is cut into sub-steps of 4 ps, and each switch path takes
its mean conductance over each sub-step. Sub-steps in which no path changes by
more than 0.2 % are merged, so a period holds about 270 to 350 of them at
either centre. In each sub-step the network is a linear state space, solved
in closed form from the eigenvectors of its state matrix. The periodic steady
state for an input exp(jωt) follows from the one-period transition matrix,
x(T) = exp(jωT) x(0), and S21 is twice the output's Fourier component at ω
over the source EMF, as the benches measure it. The output's other harmonics
are the folding that the switching causes, and they are left out of S21.

Noise comes from the adjoint of the same system, which gives the output's
component at ω for an impulse injected at any instant of the period. Each
resistor, the coil's series resistance and each switch path (4kT g(t), which
follows the gate) add their density times the square of that transfer
averaged over the period. This sums every harmonic that folds onto ω, with no
truncation. The source is taken at 290 K and every other resistor at the
corner's temperature. The 50 Ω load stands for the LNA input, so its noise is
not counted. The noise figure is the whole output noise over the source's
share at ω alone. ngspice has no periodic noise analysis, so nf320_db is a
model estimate and no transistor run checks it.

## The network

| Part | In the model | Taken from |
|---|---|---|
| ports | 50 Ω EMF source at RF_IN, 50 Ω and 1 pF load at RF_OUT | the test rig |
| DC blocks | series capacitor at each port | AC run of `dcblk` |
| wire loads | CWIN, CWOUT, CWA, CWB to ground | the top level's capacitor lines |
| coil | L in series with 2π fc L / Q | AC run of `coil` at l = lcoil, fc = 100 and 320 MHz |
| bias | 50 kΩ feeds from A and B to VB, VB's divider resistance and tap capacitor | operating points and an AC run of `bias` |
| node route | RA1 plus the bank's drain strap, from A to the drain node | operating points of the top level's resistors and of `swbank_wires` |
| bank at A | capacitance at the drain node with one switch on | AC run of the extracted `swbank` |
| switch path | conductance against gate voltage, in series with the source wires and RA11 to RA14 | DC sweep of each extracted switch with ±5 mV across it at VB |
| baseband node | `bbcap` capacitor to the shared ground return RGA, and the bank's own capacitance | AC runs of `bbcap` (units = cbb_units) and of the extracted `swbank` |
| gates | rise and fall offsets and edge shapes about VDD/2, one whole period at 1.28 GHz and 400 MHz | transients of `clkgen` and eight `drv` on both extracted banks, loaded as in the clock generator bench |

Between the two measured clock frequencies the edge offsets are interpolated
in the period and the edge shapes come from the nearer record. Above
1.28 GHz the 1.28 GHz record is used as it is. A gate waveform is the lower
of its rising edge, placed on its own CLK4X edge, and its falling edge, placed
one CLK4X period later.

The model leaves out the switches' charge injection and the gates'
feedthrough, which add only clock harmonics, the precharge switches, which are
off while running, and the variation of the bank's capacitance at A between
one switch on and all off (1.32 pF against 1.44 pF at tt).

## Benches

The `model` bench (`python3 -m model.bench`) runs three block decks at its
corner and evaluates the model. Its block runs and their cost at tt:

| Deck | Analyses | Points |
|---|---|---|
| `benches/model_blocks.sp` | operating point, a gate sweep from 0 to 2 V in 10 mV steps, one AC point at 200 MHz | 201 in the sweep |
| `benches/model_noise.sp` | one AC and one noise point at 1 MHz | 1 each |
| `benches/model_clock.sp` | transients of 13 ns at 1.28 GHz and 30.5 ns at 400 MHz | 3240 and 3274 |

The bench prints these figures, all from the model except the block values.

| Figure | Meaning |
|---|---|
| bw100_mhz, bw320_mhz | 3 dB width about the peak near each centre |
| peak100_offset_mhz, peak320_offset_mhz | the peak's distance from fc |
| il100_db, il320_db | insertion loss at fc |
| rej100_lo_db, rej100_hi_db, rej320_lo_db, rej320_hi_db | gain at fc over the gain 50 MHz below and above |
| settle100_ns, settle320_ns | time from the first switch gate until the centre tone's gain, over each whole period, stays within 0.05 dB of its final value |
| nf320_db | noise figure at 320 MHz, a model estimate |
| noise_*_pct | each group's share of the output noise at 320 MHz |
| ron_ohm, bank_node_pf, bank_baseband_pf, cbb_pf, dcblk_pf, coil_nh, coil_q, feed_kohm | block values that the model took |
| bias_noise_ratio | output noise of the bias cell over 4kT Re(Z), which must be 1 when res_high_po makes thermal noise |
| tran_points | time points of the clock transients |

The bench keeps the corner's parameters in `model_parameters.json` in its run
folder, from which the sweeps below take them.

The `agree` bench (`python3 -m model.agree`) runs the same block decks, then
the whole macro at the 100 and 320 MHz centres with the centre tone alone
(`benches/agree100.sp`, `benches/agree320.sp`). The model's settling time at
the corner sets each run's length, so the one-period window at the end
starts after the tone has settled within 0.05 dB. The bench refuses a record
whose window starts earlier. It prints both losses, the model's losses,
err100_db and err320_db (model minus transistors), il_err_db, the larger of
the two magnitudes, and the runs' time points.

## Results

These figures come from `signoff sim signoff/meinpathfilter.toml model` and
`... agree` at each corner on commit 46a0883, with the extracted swbank and
drv and every other block on its schematic. The transistor losses are the
agree bench's own centre-tone runs, and the rejections are those of the f100
and f320 benches in the sign-off run of commit 1a91550.

| Corner | il_100 model / transistors | il_320 model / transistors | il_err_db | rej_100_lo | rej_100_hi | rej_320_lo | rej_320_hi | nf320_db |
|---|---|---|---|---|---|---|---|---|
| tt | 2.72 / 2.74 | 3.04 / 3.16 | 0.11 | 24.10 / 24.51 | 22.55 / 22.63 | 25.07 / 25.22 | 26.60 / 26.75 | 2.40 |
| ss_cold | 2.40 / 2.37 | 2.48 / 2.71 | 0.23 | 21.26 / 22.11 | 20.46 / 21.11 | 20.33 / 21.30 | 21.99 / 23.13 | 1.65 |
| ss_hot | 2.37 / 2.42 | 2.51 / 2.69 | 0.18 | 19.29 / 20.01 | 18.04 / 18.56 | 18.73 / 19.45 | 20.49 / 21.40 | 2.29 |
| ff_hot | 2.98 / 3.00 | 3.26 / 3.37 | 0.11 | 24.76 / 24.90 | 21.86 / 21.74 | 25.89 / 25.66 | 27.12 / 26.85 | 2.91 |

The gains at fc −/+ 2, 4 and 6 MHz agree with the transistors' seven-tone
points (Design review, R25) within 0.05 dB at tt and 0.2 dB at the slow
corners. The model is least faithful at the slow corners and high centres.
It reads the 320 MHz loss 0.18 to 0.23 dB low and every rejection row 0.5 to
1.1 dB low at ss_cold and ss_hot, as if its switches left slightly longer
gaps than the transistors do. At 434 MHz it reads 3.93 dB at tt against
4.39 dB from f434 run for 440 ns. A gate record taken at 1.736 GHz moved the
model's 434 MHz loss by 0.001 dB, so the gate waveform is not the cause. The
switch's signal-dependent channel charge and the gates' coupling to the RF
node during their edges are left out and have not been checked. A band
sweep on the model therefore errs on the safe side for rejection and on the
unsafe side for loss at the top of the band.

The model bench takes 10 to 13 s of ngspice CPU and about 1.5 s of Python at
each corner. The agree bench takes 97 to 142 s of ngspice CPU, and its two
whole-macro runs 19 016 (ff_hot) to 21 662 (ss_cold) points together.

## Sweeps

| Command | Writes |
|---|---|
| `make offcentre-model` | `doc/offcentre_model.csv`: gains at fc −/+ 2, 4 and 6 MHz relative to fc at tt, ss_hot and ss_cold, the width interpolated from those points, and the model's own width |
| `make tuning` | `doc/plots/tuning_s21.png` and `doc/plots/tuning_loss.png`: S21 at six centres, and loss and width from 100 to 434 MHz |
| `make band-sweep` | `doc/band_sweep.csv`: every point of the baseband capacitor, coil, DC block and switch width grid at every corner |

Each target first runs the model bench at its corners into `build/model/`
(about 12 s each). Add `MODEL_FLAGS=--reuse` to take the parameters from the
last runs there instead.

## Tests

`make model-test` runs `tests/test_lptv.py` and `tests/test_model_bench.py`.
They hold the model to closed forms: a path that is always on is the RC
network, one path at full duty is the filter's own AC solution, an ideal
four-path bank gives sinc²(π/4) at fc with −45° and 3 dB at
fc + 1/(2π N Rs C), its noise figure is 1/sinc²(π/4) (0.91 dB), and gaps
pass the source far from fc in proportion to their length.

## Planted fault

`tests/faults/bbcap_small.patch` draws every baseband capacitor unit 30 µm by
3 µm, as a replace-all slip would, so both banks' capacitors are about ten
times too small (Design review, R10). The model bench then gives bw_100 of
55 to 65 MHz at every corner, and the [[fault]] entry on bw_100 must see that
row fail.
