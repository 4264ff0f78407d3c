# The block's run for the datasheet tests

`run/` is the run folder of the `signoff run signoff/differential_multiplier.toml` of the CI job of commit 0521ece (SIGNOFF PASS), cut down by `trim.py` (`python trim.py RUN TREE`). report.json keeps its spec check, its figures and one recorded input (design/differential_sizes.toml, copied as it was into `tree/`). values.csv keeps every row at its worst point and every point of the typical and fast_nmos_slow_pmos corners. Of the data files only the transfer.txt and bandwidth.txt at typical, 3.3 V, 27 C and at the linearity and bandwidth rows' worst points are kept, with the 40 post.log files at the worst points of the offset and output_common_mode rows.
