# ke12 row template. Every number of the row lives here; lengths in um.

[row]
height = "tall"
tracks = 12
track_pitch = 0.34
track_offset = 0.17        # first met1 track above the cell's lower edge

[site]
name = "ke12site"
width = 0.46
symmetry = "Y"

[rails]
met1_width = 0.48          # centred on the lower (VGND) and upper (VPWR) edges
li1_width = 0.17
mcon_pitch = 0.46          # one mcon per site, centred on the site

[well]
nwell_bottom = 1.80        # same lower edge in every logic cell
nwell_overhang = 0.19      # past the upper, left and right edges, so flipped rows share it

[implant]
boundary = 1.80            # nsdm below, psdm above
overhang = 0.19            # past the upper and lower edges

[pins]
layer = "li1"
x_offset = 0.23            # site centres
x_pitch = 0.46
y_offset = 0.17            # met1 track centres
y_pitch = 0.34

[markers]
areaid_sc = true
pr_boundary = true

[latchup]
rules = ["LU.2", "LU.3"]   # diffusion within this distance of a tap of its own well
distance = 15.0
