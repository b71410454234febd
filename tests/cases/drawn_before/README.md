# Netlists of the earlier drawing

These files were written by xschem (`make netlists`) from the leaf schematics
at commit db4ee56, where every pin was joined by a net label and no wire was
drawn, except the rectifier's and the regulator's, which are described below.
They are generated, not edited. `tests/test_drawn_cells.py` compares the
netlist of each present schematic with its file here, device by device, so a
redrawn sheet must still be the same circuit.

To write the other three files again from that drawing:

    git worktree add /tmp/drawn_before db4ee56
    make -C /tmp/drawn_before netlists
    cp /tmp/drawn_before/build/netlist/{bias_reference,clock_comparator,modulator}.spice \
       tests/cases/drawn_before/

Two files come from later commits, the wired sheets that changed the
circuits, so the earlier drawing's netlists are no longer the circuits that
the present sheets must match:

| file | commit | devices that changed |
|---|---|---|
| rectifier.spice | cece6bc | the blocking comparator: XMup, XMdn, XMhys, XMhsw, XMtaila and XMtaild (design notes, "Chatter after turn-off at fast_hot") |
| regulator.spice | cf8a7e2 | the soft-start clamp (MSR, MSP, RPC and MSN, with MHS resized and moved onto the clamp), x parked through MXD behind MHX, and CRAIL grown to 63 units |

Write either again from its commit the same way, for example:

    git worktree add /tmp/drawn_regulator cf8a7e2
    make -C /tmp/drawn_regulator netlists
    cp /tmp/drawn_regulator/build/netlist/regulator.spice tests/cases/drawn_before/
