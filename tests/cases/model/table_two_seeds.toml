[slow]
phf_fall = 3.0
phf_rise = 1.0
lat_fall = 47.0
lat_rise = 1.0
bounce_pct = 0.6

[mismatch]
corner = "slow"
seeds = [31, 32]
bounce_pct = [0.5, 0.6]
spread_pct = 0.07
