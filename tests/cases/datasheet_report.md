# Mismatch

Samples at the typical corner.

| Figure | Samples | Mean (%) |
|---|---|---|
| trimmed | 300 | 0.1 |
| untrimmed | 300 | 0.4 |
