# Measurement scripts

The benches hand their waveforms to small Python modules in `meas/`, which run
as a bench's `post` script from the project root. Each module reads the tables
that the deck wrote into `$SIGNOFF_DIR`, prints one progress line (`reading
...`) and then its figures as `name = number`, in the unit that the name
carries. When an input is missing or unusable, the module prints one line on
stderr and exits with status 1, and no figure is printed in place of one that
could not be measured.

Every module reads its tables through `meas/wave.py`. The signal is taken as
linear between the simulator's own time points, and every mean, product and
tone is integrated exactly on that piecewise-linear signal, so uneven steps
need no resampling.

## Writing the tables

Write each table from the deck's control block with ngspice's `wrdata`, after
these two settings:

```
set wr_singlescale
set wr_vecnames
let vout = v(rf_out)
wrdata filter.txt vemf vout vdd idd
```

The first line then holds the column names (`time`, then the vector names), and
each following line one time point. Give each column the name that the module
expects with `let`, because a vector written as `v(rf_out)` keeps that name in
the header. Names are compared without regard to case.

A table is refused when its header is missing, a row is ragged or holds a field
that is not a finite number, time does not increase from row to row, it has
fewer than two rows, or a column that the module needs is absent.

## Modules

| Command | Reads | Prints |
|---|---|---|
| `python3 -m meas.filter --fc F --offset D --window W [--power] [--offsets D1,D2] [--file filter.txt]` | `vemf`, `vout`, and with `--power` also `vdd` and `idd` | `il_db`, `rej_lo_db` and `rej_hi_db` when D > 0, `power_mw` with `--power`, and with `--offsets` the gain at fc −/+ each offset relative to fc |
| `python3 -m meas.wake --fc F --t-enable T0 [--file wake.txt]` | `vout` | `wake_us` |
| `python3 -m meas.clock [--threshold 0.75 \| --threshold-column NAME] [--periods 8] [--files 'clkgen_*.txt']` | `run`, `g1` to `g8` in every matching file, and the threshold from a constant column with `--threshold-column` | `first_phase`, `width1_ps` to `width4_ps`, `width_spread_ps`, `gap12_ps`, `gap23_ps`, `gap34_ps`, `gap41_ps`, `gap_min_ps`, `gap_max_ps`, `rise_ps`, `fall_ps` |
| `python3 -m meas.pd [--files 'pd_*.txt'] [--last 10e-6]` | `vdd`, `idd` and every `n_*` column in every matching file | `idd_ua`, `node_rail_mv`, and a `#` line that names the worst node |

File names and patterns are taken inside `$SIGNOFF_DIR`. A pattern that matches
no file is refused. Give a negative number with an equals sign
(`--t-enable=-1e-9`), because the option parser reads `-1e-9` as an option.

### Filter

The last W seconds of the record are the window. W must hold a whole number of
periods of every tone (fc, and fc − D and fc + D when D > 0) within 1e-6
relative, and must not be longer than the record. Each tone's complex amplitude
is taken from both columns over the window, and S21 = 2 Vout / Vemf because
both ports are 50 Ω.

| Figure | Definition |
|---|---|
| `il_db` | −20 log10 \|S21(fc)\| |
| `rej_lo_db` | 20 log10 \|S21(fc)\| − 20 log10 \|S21(fc − D)\|, positive when the lower tone is rejected |
| `rej_hi_db` | the same at fc + D |
| `power_mw` | mean of vdd · idd over the window (idd positive into the macro) |

A source tone weaker than 1e-3 of the peak of `vemf` is refused, as is an output
tone of exactly zero.

### Wake-up

The envelope is the amplitude at fc over each whole period of fc, counted from
T0. The final amplitude is the mean envelope of the last 20 periods. The module
refuses a record with fewer than 40 periods after T0, and reports "output has
not settled" when the last 20 periods spread over more than 0.2 dB. `wake_us` is
the end of the last period whose envelope lies outside ±1 dB of the final
amplitude, less T0. When no period lies outside, it is the end of the first
period.

### Clock generator

Columns `g1` to `g4` are the bank-1 switch gates of phases 1 to 4, and `g5` to
`g8` those of bank 2. The threshold is in volts.

`first_phase` is the phase whose gate first rises through the threshold after
`run` rises through the middle of its own swing. When the banks disagree, the
one whose first phase lies farther from 1 is taken (0 means that no gate rose).

The steady figures come from the last 8 whole periods of each bank. A period
runs from one rise of phase 1 to the next, and must hold exactly one rise of
each phase, with its fall. A period at the end of the record that lacks a fall
is left out. Edges are timed from 10 % to 90 % of each gate's own low and high
levels in those periods (the time-weighted median of the samples below and
above the threshold).

| Figure | Definition, over 8 periods and both banks of one file | Over several files |
|---|---|---|
| `first_phase` | as above | farthest from 1, the larger on a tie |
| `width1_ps` to `width4_ps` | mean width of each phase at the threshold | mean |
| `width_spread_ps` | largest single width less the smallest | largest |
| `gap12_ps`, `gap23_ps`, `gap34_ps`, `gap41_ps` | smallest time from phase k falling to phase k + 1 rising, negative for an overlap | smallest |
| `gap_min_ps`, `gap_max_ps` | smallest and largest single gap | smallest, largest |
| `rise_ps`, `fall_ps` | slowest 10 to 90 % edge of any gate | largest |

### Power-down

Over the last `--last` seconds of each file, the module takes the mean of
`idd` and, for each `n_*` node, the mean of min(v, vdd − v). `idd_ua` is the
largest file mean, and `node_rail_mv` the largest node distance of all files.
A file without an `n_*` column, or shorter than `--last`, is refused.

## Tests

Run the tests from the project root:

```
python3 -m pytest -q tests/test_meas_*.py
```

They build tables on uneven time steps with known answers, and check each
refusal through `python3 -m` with `$SIGNOFF_DIR` set. `tests/cases/meas/`
holds a table written by ngspice from `rc_wrdata.sp`, so the reader is held to
the real header.
