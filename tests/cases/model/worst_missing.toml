[tt]
phf_fall = 1.0
phf_rise = 3.0
lat_fall = 1.0
