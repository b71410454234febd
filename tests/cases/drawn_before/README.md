# Netlists of the earlier drawing

These files were written by xschem (`make netlists`) from the leaf schematics
at commit db4ee56, where every pin was joined by a net label and no wire was
drawn, except the regulator's, which is described below. They are generated,
not edited. `tests/test_drawn_cells.py` compares the netlist of each present
schematic with its file here, device by device, so a redrawn sheet must still
be the same circuit.

To write the other four files again from that drawing:

    git worktree add /tmp/drawn_before db4ee56
    make -C /tmp/drawn_before netlists
    cp /tmp/drawn_before/build/netlist/{rectifier,bias_reference,clock_comparator,modulator}.spice \
       tests/cases/drawn_before/

The regulator's file comes from commit cf8a7e2 instead, the wired sheet that
changed the circuit. That commit added the soft-start clamp (MSR, MSP, RPC
and MSN, with MHS resized and moved onto the clamp), parked x through MXD
behind MHX, and grew CRAIL to 63 units, so the earlier drawing's netlist is
no longer the same circuit. Write it again from that commit the same way:

    git worktree add /tmp/drawn_regulator cf8a7e2
    make -C /tmp/drawn_regulator netlists
    cp /tmp/drawn_regulator/build/netlist/regulator.spice tests/cases/drawn_before/
