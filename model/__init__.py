# KIELO loop model
