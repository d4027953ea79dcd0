# docsdm review table

Each finding of the plan's review (R1-R14) and of its second review (S1-S3), the
test or run that answers it, its result, and the run that made it. "Schematic"
means the transistor-level SPICE of cells/ with estimated wire loads; nothing is
extracted yet. A finding whose part is not built yet says so.

## Plan review (R1-R14)

| finding | test or run | result | run |
|---|---|---|---|
RTABLE

## Second review of the plan (S1-S3)

| case | what was run or done | result | run |
|---|---|---|---|
STABLE
