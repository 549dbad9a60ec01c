# Datasheet plot cases

Hand-written inputs for tests/test_datasheet_plots.py. Every figure is made up, not taken from any run.

| File | Contents |
|---|---|
| limits.toml | three corners and the three margin rows, in the limits file's form |
| values.csv | margin rows at two corners each, with the worst value first at one corner and last at the other, and rows of other forms (nominal, one sample, a condition) |
| values_letter.csv | values.csv with a letter O in place of a zero in one value |
| values_nan.csv | values.csv with nan as one value |
| values_header.csv | values.csv without the netlist column |
| values_corner.csv | values.csv with one row at a corner that the limits do not name |
| values_fields.csv | values.csv with one row a field short |
| table_falling.tab | model tables whose VDD axis falls |
| table_twice.tab | model tables that give tacc_ns twice |
