# Review table

The state of each finding of the design review of the plan (see the project's design review, first
and second rounds) in the built design. Figures are from the schematic with the kit's models, by
`signoff run signoff/mitrimbuffer.toml` (CI) unless a line names another run; "tt", "slow" and "fast"
are the specification's corners. Nothing here is from an extracted layout: no block is drawn yet.

| No. | Failing case | Shown by | State |
|---|---|---|---|
REVIEW_ROWS

## Recorded runs

The make targets below are too long for CI. Each writes its result to sweeps/ with the command that
made it; the table above quotes them.

RECORDED_RUNS
