# Shunt node capacitor costs loss at 320 MHz

## Failure

The plan put a shunt MIM capacitor of about 5 pF at each RF node, so that the
coil and the node form a 50 Ω line section. In the coil and capacitor sweep
(`make sweep`, f100 and f320 on transistors) a 5.03 pF node capacitor raised
the loss at 320 MHz at tt by 1.28 dB with a 15 nH coil (2.70 dB to 3.98 dB),
and by 1.41 dB with a 25 nH coil (3.50 dB to 4.91 dB, over the 4 dB limit).
It lowered every rejection figure at the same time, by 0.1 to 1.2 dB.

## Cause

The banks switch each node to a new baseband capacitor four times in every
period. The node capacitor is charged to the old capacitor's voltage and then
shares its charge with the new one, so it behaves as a shunt conductance of
about 4·fc·C at each node, which grows with the centre frequency.

## Fix

The node capacitor was removed, and `dcblk` holds only the DC block. What is
left at each node (the switches, 0.2 pF of routing and the DC block's bottom
plate on the port side) is part of the insertion loss budget.
