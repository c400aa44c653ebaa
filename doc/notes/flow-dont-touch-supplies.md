# Delay cells left without supplies by dont_touch

## Failure

In the first run of `flow/run.sh`, the PDN step printed ODB-0383 twenty
times, four for each of the five `pch` delay cells:

```
[WARNING ODB-0383] g_pch_delay\[0\].delay is marked do not touch and will be skipped in global connections.
```

The run finished with slack and routing figures, and the chain was intact in
`6_final.v`, but in `6_final.odb` the VPWR, VPB, VGND and VNB pins of all five
cells were on no net. The met1 rails of the grid run over the cells' own
rails, so the drawn GDS may still look connected, and only LVS or a read of
the database shows the open pins.

## Cause

`set_dont_touch` is applied in the POST_SYNTH hook, ahead of floorplan repair,
because the floorplan's unbuffering and the placer's repair would otherwise be
free to remove or resize the cells. The platform's `pdn.tcl` connects the
supplies with `global_connect`, which skips every dont_touch instance.

## Fix

The hook `flow/dont_touch.tcl` now adds the platform's VDD and VSS
connections for VPWR, VPB, VGND and VNB and runs `global_connect` before it
marks the cells. The next run printed no ODB-0383, and all four supply pins of
each delay cell were on VDD or VSS in `6_final.odb`, with the cells still
marked dont_touch.

If you mark any other instance dont_touch in a flow, connect its supplies
first.
