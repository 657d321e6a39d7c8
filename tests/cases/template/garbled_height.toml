[units]
dbu = 0.001
grid = 0.005

[site]
name = "mcml_site"
width = 0.48
tracks = 18
track_pitch = 0.42
height = "seven"
