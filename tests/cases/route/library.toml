# Router test cells, not part of the library
power = "VDD"
ground = "VSS"

[cell.snarl_aoi22]
kind = "logic"
inputs = ["A", "B", "C", "D"]
outputs = ["Z_N"]
functions = { Z_N = "!(A & B | C & D)" }

# Router case only. With S and S_N equal the two gates fight, so the function holds
# only where S_N is the complement of S.
[cell.snarl_crossed_tg]
kind = "logic"
inputs = ["A", "B", "S", "S_N"]
outputs = ["Z"]
functions = { Z = "(S & B) | (S_N & A)" }

[cell.snarl_checker]
kind = "logic"
inputs = ["X0", "X1", "Y0", "Y1"]
outputs = ["Z0", "Z1"]
functions = { Z0 = "!(X0 & Y0 | X1 & Y1)", Z1 = "!(X0 & Y1 | X1 & Y0)" }
rail_pairs = [["Z0", "Z1"]]

# Router case only. Y floats unless A, B and C agree, so no function holds for
# every word; the one given holds where they agree.
[cell.snarl_stack3]
kind = "logic"
inputs = ["A", "B", "C"]
outputs = ["Y"]
functions = { Y = "!(A & B & C)" }
