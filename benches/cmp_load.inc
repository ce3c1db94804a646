* CMP load: the twelve logic inputs that read it, 12 fF of wire from the comparator to the logic
* and 18 fF routed inside the logic (17.9 fF in the routed netlist's extraction)
Cwcmp out 0 30f
Xl1 l1 out vdl 0 sg13g2_inv_1
Xl2 l2 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl3 l3 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl4 l4 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl5 l5 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl6 l6 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl7 l7 out vdl vdl vdl 0 sg13g2_o21ai_1
Xl8 l8 out vdl vdl 0 sg13g2_nand2_1
Xl9 l9 out 0 0 0 vdl 0 sg13g2_nor4_1
Xl10 l10 out vdl vdl vdl vdl 0 sg13g2_and4_1
Xl11 l11 vdl vdl vdl out vdl 0 sg13g2_a22oi_1
Xl12 l12 out vdl 0 vdl 0 sg13g2_a21o_1
