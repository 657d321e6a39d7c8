[site
width = 0.48
