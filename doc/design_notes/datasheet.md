# Datasheet tables and plots

The results tables of the README and the datasheet are written by scripts/results_tables.py from the build of a `signoff run`. It reads spec/values.csv of each configuration, the rows and corners of signoff/agas.toml with its included limits and of signoff/core.toml, signoff/pending, report.json for the verdict, and the ngspice rusage of every run for the CPU table. Both documents get the same block between the `results_tables begin` and `results_tables end` comments, and `--check` fails when a document differs from what the build gives. scripts/datasheet_plots.py draws the transistor output spectrum and the wake-up plot from the tt runs of the same build, and scripts/plot_core_layout.py renders the drawn core with KLayout.

A row takes its corners from its own `corners` key, else from its configuration, and a mismatch row from the typical corner alone. A corner with several figures (mismatch samples) shows the worst one, which for a two-sided row is the one furthest from the middle of the window. A row whose key is in signoff/pending shows as open with the first clause of its reason that says more than the figure against the limit, because the figure is already in the table. A row with no figure and no pending entry shows as not run. A values.csv that is missing, has another header, a field too few, a value that is not a number, or a row or corner that the configuration does not know, stops the generator.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The channel rows read "schematic" although the benches run the extracted core | the netlist column of values.csv gives schematic for every bench of agas.toml, while the cells.spice of those runs holds the extracted agas_core | the generator looks for each extracted cell's subcircuit in the cells.spice of the bench's runs and adds "with agas_core extracted" |
| rejection_mismatch showed as not run at four corners | a row with samples runs at the typical corner alone, which the row does not state | rows with samples default to the corners of process tt |
| The test case's values.csv was not committed | the case kept the folder name build/, which .gitignore drops everywhere | the case folder is tests/cases/results_tables/signoff_run |
| The sequencer's cells had no Liberty area | a pattern across the whole Liberty file stopped at the first brace of each cell | the file is split at each cell and the first area line of each part is taken |
| The core_linearity status read "74.5 dB at tt, 56.7 at ss_cold ..." | the first clause of its pending reason lists the figures | a leading figure-against-limit clause is skipped |
