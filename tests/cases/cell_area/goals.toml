# Goals of two cells, cu_a at the 53 sites of cu_dff4_mb
include = "none.limits.toml"

[library]
cells = ["cu_a", "cu_b"]

[[goal]]
figure = "cu_a.area_um2"
max    = 96.2

[[goal]]
figure = "cu_b.area_um2"   # the 28 sites of cu_dff2_mb
max    = 51

[[spec]]
name   = "other"
figure = "cu_c.area_um2"
max    = 1
