# Common static gates as test cases of the synthesiser, sized for the _1 drive of our row

power = "VDD"
ground = "VSS"

[cell.case_inv]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
counterpart = ["sg13g2_inv_1"]

[cell.case_inv_2f]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "!A" }
counterpart = ["sg13g2_inv_2"]

[cell.case_nand2]
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "!(A & B)" }
counterpart = ["sg13g2_nand2_1"]

[cell.case_nand3]
kind = "logic"
inputs = ["A", "B", "C"]
outputs = ["Y"]
functions = { Y = "!(A & B & C)" }
counterpart = ["sg13g2_nand3_1"]

[cell.case_nand4]
kind = "logic"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]
functions = { Y = "!(A & B & C & D)" }
counterpart = ["sg13g2_nand4_1"]

[cell.case_nor2]
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "!(A | B)" }
counterpart = ["sg13g2_nor2_1"]

[cell.case_nor3]
kind = "logic"
inputs = ["A", "B", "C"]
outputs = ["Y"]
functions = { Y = "!(A | B | C)" }
counterpart = ["sg13g2_nor3_1"]

[cell.case_aoi21]
kind = "logic"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
functions = { Y = "!((A1 & A2) | B1)" }
counterpart = ["sg13g2_a21oi_1"]

[cell.case_oai21]
kind = "logic"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
functions = { Y = "!((A1 | A2) & B1)" }
counterpart = ["sg13g2_o21ai_1"]

[cell.case_aoi22]
kind = "logic"
inputs = ["A1", "A2", "B1", "B2"]
outputs = ["Y"]
functions = { Y = "!((A1 & A2) | (B1 & B2))" }
counterpart = ["sg13g2_a22oi_1"]

[cell.case_oai22]
kind = "logic"
inputs = ["A1", "A2", "B1", "B2"]
outputs = ["Y"]
functions = { Y = "!((A1 | A2) & (B1 | B2))" }

[cell.case_aoi221]
kind = "logic"
inputs = ["A1", "A2", "B1", "B2", "C1"]
outputs = ["Y"]
functions = { Y = "!((A1 & A2) | (B1 & B2) | C1)" }
counterpart = ["sg13g2_a221oi_1"]

[cell.case_mux2]
kind = "logic"
inputs = ["A0", "A1", "S"]
outputs = ["Y"]
functions = { Y = "!((S & A1) | (!S & A0))" }
counterpart = ["sg13g2_mux2_1"]

[cell.case_xor2]
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "A ^ B" }
counterpart = ["sg13g2_xor2_1"]

[cell.case_buf]
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "A" }
counterpart = ["sg13g2_buf_1"]

[cell.case_nand2_3f]
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "!(A & B)" }
counterpart = ["sg13g2_nand2_2"]
