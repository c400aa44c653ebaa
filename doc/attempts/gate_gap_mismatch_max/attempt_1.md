# First-cut clock generator under mismatch

First-cut decoder and driver, gap judged at the switch's own turn-on level (1.094 V at ss_cold), 20 mismatch samples.

| Corner | least of the 20 samples | greatest of the 20 samples |
|---|---|---|
| ss_cold, extracted | 150 ps | 171 ps |
| ss_cold, schematic | 120 ps | 135 ps |

Missed in every sample.

Run: `signoff sim signoff/meinpathfilter.toml clkgen_mc --corner ss_cold --samples 20` at commit a2b4335, extracted and with `--schematic` (note "Gap at the switch's own turn-on level").
