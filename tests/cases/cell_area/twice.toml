[[goal]]
figure = "cu_a.area_um2"
max    = 96.2

[[goal]]
figure = "cu_a.area_um2"
max    = 120
