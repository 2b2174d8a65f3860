kind = "models"
[[bench]
name = "states"
