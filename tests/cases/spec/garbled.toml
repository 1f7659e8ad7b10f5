kit = "ihp-sg13g2"
regulators = [1
