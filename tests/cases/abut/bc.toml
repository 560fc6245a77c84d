cells = ["demo_cell_b", "demo_cell_c"]
