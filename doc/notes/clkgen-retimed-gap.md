# Retimed phases on the extracted core

## Design tried

Each phase was retimed in a static master-slave flop on the rising CLK4X
edge that also clocks the ring (Design review, R17). The TSPC ring was held
in the state that decodes phase 1, each phase was decoded as the NOR of two
ring outputs, and the decoded phase passed a transmission-gate master, a
transmission-gate slave and a static output inverter, so its rise and fall
came through the same stages. The driver's first stage was balanced, and
only its last stage carried the skew (a 40 µm nfet for the early fall and a
72 µm high-threshold pfet for the late rise).

## Failure

On the extracted bank and driver the gap at 0.75 V still spreads far past
the 25 ps window (clkgen bench, nine start cases):

| Corner | gate_gap_min | gate_gap_max |
|---|---|---|
| tt | 27.1 ps | 33.7 ps |
| ss_cold | 28.6 ps | 40.0 ps |
| ss_hot | 62.4 ps | 73.1 ps |
| ff_hot | 4.9 ps | 9.9 ps |

Every start case gave divider_start 1. Sizing searches of the flop, decoder
and driver on the schematic (25 fF of gate wiring) moved the whole set up and
down together, but left ss_hot 32 to 42 ps and ff_hot −3 to −8 ps apart in
every step, a spread of about 40 ps.

## Cause

With matched retimer edges the gap is set by the driver's last stage alone:
the time between one gate falling through 0.75 V and the next rising through
it. Both edges slow down at ss_hot, and 0.75 V sits at 46 % of a 1.62 V swing
there against 38 % of 1.98 V at ff_hot, so the rising gate reaches it later
and the falling one earlier. The two effects add, and the gap grows with the
gate delay instead of tracking it. The drawn gate wiring (note "Gate load of
the drawn core") slows both edges further and widens the spread to about
68 ps.

## Status

This first retimed design was not committed. A second one, with a balanced
driver first stage and the 64 µm and 36 µm last stage, is the design now
(note "Retimed phase outputs of the clock generator"). It gives 3.75 ps at
ff_hot and 42.5 ps at ss_hot on the extracted core, and its split by stage
shows that the driver's last stage gives most of the spread.

## Runs

The extracted figures come from `signoff sim signoff/meinpathfilter.toml
clkgen --corner C` in a copy of commit 6b01a7c with the retimed clkgen, its
driver, and `layout/drv.py` sized to match. The sizing searches ran the
clkgen bench at tt, ss_cold, ss_hot, ff_hot and ff_low_hot on the schematic.
