# Out-of-reach records written as text

## Failure

The `.ci/run` of commit a437142 ended SIGNOFF FAIL. The spec check stopped
with "File name too long", and the fault check then failed as well, because
spec could not run without a fault either.

## Cause

The out-of-reach rows carried their three attempts as sentences in
`out_of_reach`. signoff reads each entry as a path, relative to the project's
root, to a record of one attempt, and needs three files with different
contents.

## Fix

Each attempt is a short record in `doc/attempts/ROW/attempt_N.md` (the design
tried, its figures by corner, why it does not close the row, and the run that
made it), and each row names its folder with `attempt_*.md`. The `.ci/run` of
bbe65dd then ended SIGNOFF OPEN, with the four gate rows and swbank's `ron`
marked as out of reach.

## Runs

`bash .ci/run` in fresh clones of a437142 and bbe65dd with an empty HOME.
