kind = "models"
kit = "sky130hd"

[[bench]]
name = "kit_hd"
command = ".venv/bin/elvt kit --library hd"
no_corners = "the comparison reads written Liberty only"

[[spec]]
name = "kit_median_error_hd"
figure = "kit_hd.kit_median_error_pct"
max = 50
