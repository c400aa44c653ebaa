# Delay cell stopped ngspice at ss

The first `pch` delay chain used four `sky130_fd_sc_hd__dlygate4sd3_1` cells.
It passed at tt and ff, but every ngspice run of `build/seq.spice` at the ss
corner aborted before the transient started:

```
Fatal: Dsub = -0.139631 is negative.
Fatal: Pclm = -0.186547 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model ...:phighvt_model.46 of device instance ...sky130_fd_pr__pfet_01v8_hvt
```

The cause is the cell's long-channel inverter, a `pfet_01v8_hvt` of
W = 0.42 µm and L = 0.5 µm. At ss it falls in a model bin whose parameters
fail the BSIM4 check, so any deck that contains the cell cannot run at ss. A
single `dlygate4sd3_1` at ss and 27 °C fails the same way, and the same cell
runs at tt. Because `seq` is part of every whole-macro transient, this would
have stopped every ss row.

The chain now uses five `sky130_fd_sc_hd__clkdlybuf4s50_1` cells, whose long
pfet is 0.82 µm wide. An operating point at ss, 1.62 V, −40 °C with one each
of `dlygate4sd2_1`, `clkdlybuf4s18_1`, `clkdlybuf4s25_1`, `clkdlybuf4s50_1`,
`dlymetal6s6s_1`, `buf_1`, `dfrtp_1`, `and2_0` and `nor2_1` ran without a
fatal check, and the full `seq` transient ran at ss, 1.62 V, at −40 °C and
85 °C. The new chain gives 1.34 ns from `run` falling to `pch` rising at ff,
1.98 V, −40 °C, against the required 1 ns.

If you add a kit cell to any block, run one operating point with it at ss
before you rely on it.
