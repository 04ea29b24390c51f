# Router test cells, not part of the library
power = "VDD"
ground = "VSS"

[cell.snarl_aoi22]
kind = "logic"
inputs = ["A", "B", "C", "D"]
outputs = ["Z_N"]
functions = { Z_N = "!(A & B | C & D)" }

[cell.snarl_crossed_tg]
kind = "logic"
inputs = ["A", "B", "S", "S_N"]
outputs = ["Z"]
functions = { Z = "(S & B) | (S_N & A)" }
