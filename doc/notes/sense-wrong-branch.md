# Sense bench crashed on a wrong branch

Checking the second review's case on swapped force bits, the sense bench was
run at tt on a copy of the project with the A and C drivers taking each other's
force bit (`tests/faults/swapped_force_bits.patch`). Its post-processing
stopped with "resistance reads -4.8e-05 ohm". In a state that turns on the
wrong branch, the named branch carries no current, and its drop is zero.
A crash is no catch, and the sense_branch row was left unmeasured.

Fix: a state whose named branch is not the one branch on is counted in
wrong_branch_states and its resistances are not read. ron_error_pct is printed
only when every state turned on its own branch, so the ron row fails as not
measured in that case. The same run then gave wrong_branch_states = 4.
Readings through the sense path are taken signed, so a tap on the wrong middle
node reads as a large error and not as a crash. With sel[0] and sel[2] swapped
in the core, ron_error_pct read 102.2 at tt.
