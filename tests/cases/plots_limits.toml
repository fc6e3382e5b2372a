kind = "models"

[[corner]]
name = "tt"

[[spec]]
name    = "offset_typical"
figure  = "offset.vos_trimmed_mv"
min     = -1.0
max     = 1.0
samples = 3
