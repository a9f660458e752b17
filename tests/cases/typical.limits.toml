# typical run limits
kind = "models"
kit = "sky130"

[[spec]]
name = "range"
figure = "gain.range_db"
min = 40
unit = "dB"

[[spec]]
name = "range_stretch"
figure = "gain.range_db"
min = 50
unit = "dB"
stretch = true
