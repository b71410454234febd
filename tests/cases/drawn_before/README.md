# Netlists of the earlier drawing

These files were written by xschem (`make netlists`) from the leaf schematics
at commit db4ee56, where every pin was joined by a net label and no wire was
drawn. They are generated, not edited. `tests/test_drawn_cells.py` compares
the netlist of each present schematic with its file here, device by device,
so a redrawn sheet must still be the same circuit.

To write them again from that drawing:

    git worktree add /tmp/drawn_before db4ee56
    make -C /tmp/drawn_before netlists
    cp /tmp/drawn_before/build/netlist/*.spice tests/cases/drawn_before/
