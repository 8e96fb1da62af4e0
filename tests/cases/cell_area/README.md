# Cases of the cell area check

The configurations hold `[[goal]]` blocks as `signoff/cutclock.toml` does. In goals.toml, cu_a may cover 96.2 um2, the goal of cu_dff4_mb, and cu_b 51 um2. A `[[spec]]` block on cu_c.area_um2 is no goal and must not be read as one. no_max.toml gives a goal without a bound, twice.toml gives cu_a two goals, and garbled_max.toml a bound that is no number.

The LEF folders hold one macro for each cell. In fits, cu_a is 25.44 um by 3.78 um (96.16 um2) and cu_b 13.44 um by 3.78 um (50.80 um2). In wide, cu_a is 0.02 um wider (96.24 um2, just past its goal). In garbled, the SIZE of cu_a has no height, and cu_b has no LEF.
