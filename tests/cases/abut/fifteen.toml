cells = ["demo_cell_01", "demo_cell_02", "demo_cell_03", "demo_cell_04", "demo_cell_05", "demo_cell_06", "demo_cell_07", "demo_cell_08", "demo_cell_09", "demo_cell_10", "demo_cell_11", "demo_cell_12", "demo_cell_13", "demo_cell_14", "demo_cell_15"]
