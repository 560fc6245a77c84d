These are study/sweep.tcl results of the cells as drawn at commit 7a17832, before the prefix cells' series stacks were reordered, kept so that the logical-effort note can set each input's p before the reorder beside its p after.
