# Test tables

The two tables in this folder are made by

    python -m aitsizer tables --grid tests/cases/lookups_grid.toml --out tests/cases/tables

They hold nfet_01v8_lvt and pfet_01v8_lvt at tt, 0 and 27 C, on a small grid around
the operating point of the test stage, so that the lookups tests run without the full
tables in `build/tables`. Remake them with the same command when the sweep changes.
