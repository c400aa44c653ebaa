# Retimed phases with a balanced driver first stage

The retimed clock generator with the static master-slave retimer, driver first stage balanced, last stage 64 µm and 36 µm, bank in 48 fingers of 5 µm.

| Corner | greatest of the 20 samples |
|---|---|
| ss_cold | 120.8 ps |

Missed, above 25 ps by 95.8 ps.

Run: `signoff run signoff/meinpathfilter.toml` in the `.ci/run` of commit 420e328, with swbank and drv extracted.
