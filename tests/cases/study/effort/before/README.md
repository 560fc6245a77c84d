Stand-in earlier sweep for tests/test_effort.tcl, with made-up numbers for the cells as drawn at commit 0000000. The other cells are copied from the stand-in sweep.
