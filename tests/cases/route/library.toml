# Router test cells, not part of the library
power = "VDD"
ground = "VSS"

[cell.snarl_aoi22]
kind = "logic"
inputs = ["A", "B", "C", "D"]
outputs = ["Z_N"]
functions = { Z_N = "!(A & B | C & D)" }
