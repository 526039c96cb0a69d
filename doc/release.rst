===================
IF VGA release runs
===================

The release bars of the sign-off tool were run on each configuration with ``signoff run CONFIG --release`` from the project's root, on the tree of this release with the drawn core built by ``make layout``. The last line of each run is given in the following table.

=========================  ===============================================================================================
Configuration              Last line
=========================  ===============================================================================================
signoff/ifvga.toml         SIGNOFF PASS ifvga: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
signoff/ifvga_core.toml    SIGNOFF PASS ifvga_core: 6 passed; not applicable: lef, rebuilt, goals
=========================  ===============================================================================================

signoff/ifvga.toml judged its 15 binding rows at every corner with the extracted core (the model's agreement included, 0.102 dB at worst) and caught its three planted faults. signoff/ifvga_core.toml judged the drawn core's DRC (KLayout and Magic), LVS, extraction and its upper-edge row, and caught the layout fault.

No row of the specification is unmet, and the pending list is empty. The longer records behind the datasheet (runs/mismatch.txt, runs/crossings.txt, runs/headroom.txt, runs/model.txt, runs/user.txt and runs/compare.txt) were made from the same tree. runs/mismatch.txt lists no seed outside a binding limit, runs/crossings.txt no failed run, and runs/headroom.txt no margin under 50 mV.
