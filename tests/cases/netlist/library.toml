# Library entries of the netlist test cases.

power = "VDD"
ground = "VSS"

[cell.case_inv]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_mline]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_hv_xline]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_hv_mline]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_floating]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_duplicate_port]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_no_ground]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_narrow]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_wide]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_folded]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_fingers]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_bulk]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_paren]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_resistor]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_terminals]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_no_ends]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_outside]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_other_name]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_port_unlisted]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_missing]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_lower]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_pin_missing]
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_pair_missing]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
rail_pairs = [["A", "q"]]

[cell.case_label_missing]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
labels = ["q"]

[cell.case_fill_device]
kind = "fill"
sites = 1

[cell.case_untouched]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_long]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_long_step]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_w_text]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_l_text]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }

[cell.case_supply_bulk]
kind = "logic"
inputs = ["A", "S", "S_N"]
outputs = ["Y"]
functions = { Y = "A" }

[cell.case_supply_untouched]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
