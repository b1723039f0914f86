kit = "sky130" # ÿş
