cells = ["demo_cell_a", "demo_cell_z"]
