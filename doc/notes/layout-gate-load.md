# Gate load of the drawn core

## Failure

On the extracted core the switch gates fall and rise too slowly at the slow
corners. The clkgen bench gives, with the committed clkgen and drv, in the
sign-off run of `.ci/run` at commit 2aec85c and on the schematic of the same
commit (`signoff sim ... clkgen --corner C --schematic`):

| Corner | gate_fall (≤ 80 ps), extracted | schematic | gate_rise (≤ 150 ps), extracted | schematic |
|---|---|---|---|---|
| tt | 78.9 ps | 66.4 ps | 138.7 ps | 115.7 ps |
| ss_cold | 88.5 ps | 70.0 ps | 188.7 ps | 146.9 ps |
| ss_hot | 98.2 ps | 78.8 ps | 173.8 ps | 142.2 ps |
| ff_hot | 74.1 ps | 61.1 ps | 125.4 ps | 104.1 ps |

The schematic meets both rows at every corner, with the 25 fF of gate wire
that the bench places. With the high-threshold phase headers of commit
494fbb8 (note "Clock generator leakage in power-down") the schematic fall at
ss_hot is 80.2 ps and the extracted one 98.2 ps.

## Cause

Each switch is now 240 µm, and the drawn bank and driver add wiring to each
gate net beyond the 25 fF that the bench keeps for the route from driver to
bank. Magic puts 71 to 81 fF on each gate net of the bank (`signoff extract
signoff/swbank.toml swbank`, 48 fingers):

| Gate net to | G1 | G2 |
|---|---|---|
| VSS (ring, shields, substrate) | 31.4 fF | 39.3 fF |
| node A (risers past the strap) | 18.0 fF | 17.0 fF |
| other gate buses | 14.2 fF | 17.4 fF |
| own baseband bus | 7.4 fF | 6.9 fF |

The driver adds 25 fF on its output (`signoff extract signoff/drv.toml drv`).
Spacing the gate buses 2.4 µm apart instead of 1.2 µm gave 66 to 86 fF, so
the shields are not the main share, and the spacing stays.

## Attempts

| Attempt | Driver (last stage pfet_01v8_hvt and nfet, first stage) | gate_fall at ss_hot | gate_rise at ss_hot | power_320 at tt |
|---|---|---|---|---|
| 1, committed | 64 µm and 36 µm, first stage 10 µm and 4 µm | 98.2 ps | 173.8 ps | 5.80 mW |
| 2 | 72 µm and 40 µm, first stage 10 µm and 3.6 µm, retimed clkgen | 103.9 ps | 171.3 ps | not run |
| 3 | 100 µm and 56 µm, first stage 14 µm and 5 µm, retimed clkgen | 89.5 ps | 139.6 ps | 6.95 mW |

Every figure is from the extracted bank and driver, with every other block on
its schematic. A driver strong enough for an 80 ps fall at ss_hot would take
power_320 further past its 6 mW limit, because every driver's own input and
drain capacitance switches at 320 MHz beside the gate it drives. The rows
gate_fall and gate_rise stay open and are listed in `signoff/pending`. The
lever left is the gate wiring itself (a bank with its gate contacts on both
ends of each finger and shorter risers), weighed against power_320.

## Runs

| Figure | Command |
|---|---|
| attempt 1 | `signoff sim signoff/meinpathfilter.toml clkgen --corner C` and `... f320 --corner tt`, commit 6b01a7c |
| attempts 2 and 3 | the same commands in a copy with the retimed clkgen and each driver, its `layout/drv.py` sizes changed to match (drv signed off with `signoff run signoff/drv.toml` in attempt 2) |
| gate wiring | `signoff extract signoff/swbank.toml swbank`, capacitors summed by net |
