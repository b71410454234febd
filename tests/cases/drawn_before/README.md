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

rectifier.spice is the exception. It was written from the wired schematic at
commit cece6bc, which changed the blocking comparator (XMup, XMdn, XMhys,
XMhsw, XMtaila and XMtaild, see the design notes, "Chatter after turn-off at
fast_hot"), so the earlier drawing is no longer the circuit that the present
sheet must match. To write it again, netlist that commit the same way and
copy build/netlist/rectifier.spice alone.
