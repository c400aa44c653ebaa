# Clock generator leakage in power-down

## Failure

The row pd_leak_budget (at most 0.8 µA at ff_hot) was missed at 0.98 µA.
The leak bench holds each block at its power-down operating point on its own
supply and takes the current from the last 200 ns of a 400 ns transient. The
stopped clock generator drew 0.976 µA of it and the eight drivers 6 nA.

## Cause

The four 18 µm phase headers (XP14 to XP17) are the widest off pfets of the
clock generator, with VDD on their sources and their gates held high by
`enable_n` and `enable4_n` while `run` is low.

## Attempts

Each attempt changes only `ip/clkgen.spice`. The gap is from the clkgen bench
on the extracted bank and driver.

| Attempt | Change | pd_leak_budget at ff_hot | gate_gap_min and gate_gap_max at ff_hot | at ss_cold |
|---|---|---|---|---|
| before | all pfets standard | 0.982 µA | −6.55 to −1.61 ps | 55.9 to 77.0 ps |
| 1 | phase 4 header high-threshold | 0.774 µA | −6.56 to 22.95 ps | 54.4 to 91.1 ps |
| 2 | all four headers high-threshold | 0.752 µA | 17.50 to 22.93 ps | 71.5 to 92.1 ps |
| 3 | the headers and the eight decoder stack pfets high-threshold | 0.752 µA | 150.1 to 156.1 ps | 229.3 to 254.5 ps |

Attempt 1 unbalances the four phases. Attempt 3 gains nothing over attempt 2,
because the stack leaks through the header, and it delays every phase by
more than 100 ps. Attempt 2 is committed: it closes pd_leak_budget and moves
the gap at ff_hot into its window, so gate_gap_min is met at every corner.
The later rise widens the gap at the slow corners, where gate_gap_max was
already missed (note "Retimed phases on the extracted core"). With attempt 2,
f100 and f320 at ss_hot give rej_100_hi 18.27 dB and rej_320_lo 18.45 dB
(18.42 dB and 18.96 dB before).

## Runs

`signoff sim signoff/meinpathfilter.toml BENCH --corner C` for leak, clkgen,
f100 and f320, each in a copy of commit 72a95b6 with its change.
