[[goal]]
figure = "cu_a.area_um2"
