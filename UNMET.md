# UNMET: figures not yet met

The one list of targets the library does not meet yet. CI prints it; no release is cut while it
holds a row. A row names the figure, the target, what was measured and where.

| figure | target | measured | where |
|---|---|---|---|
