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

signoff/ifvga.toml judged its 15 binding rows at every corner with the extracted core (the model's agreement included, 0.101 dB at worst) and caught its three planted faults. signoff/ifvga_core.toml judged the drawn core's DRC (KLayout and Magic), LVS, extraction and its upper-edge row, and caught the layout fault.

No row of the specification is unmet. The pending list holds one entry of the project's own, which no row binds: one seed of the 2,000 in the mismatch record (seed 114 at ss_cold with VCM 0.8 V) gives 0.608 dB of amplitude imbalance, above the 0.5 dB limit, while the 20-seed row holds at 0.396 dB (doc/failures.rst, items 16 and 19).
