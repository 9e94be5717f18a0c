# Search space cut off inside a table header, which the space reader must refuse
[parameter."switch.wn_um"]
low = 400.0
high = 700.0
step = 20.0

[parameter."switch.wp_um"
low = 600.0
