# Figures not yet met

One row per figure an issue names that the project does not meet yet, with its measured value.
No release is cut while a row stands.

| figure | issue | measured | limit |
|---|---|---|---|
