# Power-down current at ff_hot

## Failure

The pd bench gave 17.5 µA at ff_hot against the 4 µA limit, with every clock
generator node within 0.3 mV of its rail. At tt it gave 1.17 µA.

## Cause

In power-down every switch gate is low, so the last-stage pfet of each of the
eight drivers is off with the full supply across it. With a standard
threshold and 48 µm of width in each driver, that is 384 µm of
off pfet, and at 85 °C and 1.98 V it leaked most of the current. The leak
bench, which puts each block on its own supply at its power-down operating
point, gave 15.1 µA for the eight drivers, 0.98 µA for the
clock generator, 1.39 µA for the bias divider and 3 nA for the sequencer.

## Fix

The last-stage pfet is now a high-threshold device (pfet_01v8_hvt), as the
design review allowed. It was widened from 48 µm to 64 µm to keep the gate
rise within 150 ps at ss. The leak bench then gave 6 nA for the eight drivers at
ff_hot, and the pd bench gave 2.37 µA for the whole macro. The clock generator's 0.98 µA is still above the 0.8 µA
that the power-down budget gives the drivers and the clock generator
together, and the total stays below the limit.
