# Planted faults and the crossing corners after the merge of the wired cells

The cells ecl_inv, lpf, combiner, vtoc and pfd were redrawn with wires, with the same netlists.
The planted faults detector_stage_from_reference and filter_resistor_doubled were patches against
the label stubs of the former drawings, so neither applied to the merged tree (found by
`git apply --check` before the CI run of a08c194), and signoff's fault check would have failed on
them. The crossing corners' configuration, which includes the project's own, had been placed in
signoff/, where CI signs off every configuration and would have run every bench at four more
corners.

Fix: both patches were made again on the wired cells (the hold stage's precharge label, and R1's
length), and tests/test_faults.py checks that every planted fault applies and says on its first
line that it is a deliberate test bug, so a redraw that breaks one fails the tests. The crossings'
configuration moved to benches/crossings.toml.
