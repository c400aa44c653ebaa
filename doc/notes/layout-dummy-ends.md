# Dummy ends of the switch bank

The bank's row of 160 fingers ends in a dummy poly line at each end, so the
outer fingers see the same poly neighbourhood as the inner ones. Two forms of
dummy were tried before the one that is drawn.

## Failure

1. Dummy transistors, each a poly finger over the diffusion between the last
   drain strip (node A) and an extra end strip tied to A, with the gate tied
   to VSS. LVS failed: "nfet_01v8: 5 in the layout, 4 in the schematic
   (parallel ones as one); in the layout, port A also has 2 nfet_01v8
   source/drain; in the layout, port VSS also has 1 nfet_01v8 body, 1
   nfet_01v8 gate". A device with its gate on another net than its source and
   drain is not a shorted dummy, so it is compared.
2. The same dummies with their gates tied to the end strip (gate, source and
   drain all on A). LVS matched, but the extracted netlist put the whole
   diffusion of node A (152.65 µm², 891 µm of edge) on one dummy's source, on
   top of the share that every finger already carries. Node A would have been
   simulated with twice its junction capacitance.

## Fix

The dummies are poly lines on field oxide, 0.1 µm beyond the end of the
diffusion, tied to the guard ring (VSS) in li. They form no device, so the
extracted netlist holds exactly the 160 fingers, and node A carries only
the drawn drain diffusion (149.75 µm² with one licon column on most drain
strips, 319.75 µm² with the two columns now drawn).

## Runs

`signoff run signoff/swbank.toml --only drc,lvs,pex` on each form. The areas
are sums of ad and as over `build/signoff/swbank/netlists/swbank.spice`.
