[[goal]]
figure = "cu_a.area_um2"
max    = "wide"
