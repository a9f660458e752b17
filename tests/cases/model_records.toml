# Rows for the model records test
[[spec]]
name = "model_linearity_fine"
figure = "model_fine.model_linearity_db"
max = 1.5
unit = "dB"

[[spec]]
name = "model_linearity_fine_mismatch"
figure = "model_fine.model_linearity_db"
max = 1.5
unit = "dB"
samples = 4
