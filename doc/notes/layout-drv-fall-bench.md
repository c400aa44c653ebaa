# First form of the driver fall bench

## Failure

The first `benches/drv_fall.sp` gave no figure at any corner:
`signoff sim signoff/drv.toml drv_fall --corner tt` reported "Error: RHS
"fall_s * 1e12" invalid". Its log also warned "redefinition of .subckt
sky130_fd_sc_hd__inv_4, ignored".

## Cause

The results of the deck's `.meas` lines were printed, but they were not
vectors that the control block could read after its own `tran`. The configuration also
listed the PDK's standard-cell netlist under `[spice] include`. signoff
already supplies the inverter extracted from the PDK's layout, with its
junction areas, and the included copy came first, so the inverter ran
without junction areas.

## Fix

The bench measures inside its control block against 10 and 90 % of the
supply, and `signoff/drv.toml` includes nothing, so the extracted inverter is
used. The bench then gave 57.8 ps at tt and 73.7 ps at ss_hot.
Those figures are with a 200 µm switch. With the drawn 240 µm switch
(48 fingers, the drain and source areas of switch 2) the bench gives
79.0 ps at ss_hot (`signoff sim signoff/drv.toml drv_fall --corner ss_hot`,
extracted driver), 1 ps inside the 80 ps limit. The whole-macro clkgen bench
misses the same limit at ss_hot, because the drawn bank adds its own gate
wiring (note "Gate load of the drawn core").
