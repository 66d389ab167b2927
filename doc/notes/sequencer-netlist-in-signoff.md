# Sequencer netlist in signoff run

The sequencer's gate netlist first reached the benches through a `netlist` key
on its [[cell]] entry. `signoff sim` took it, and every sense run passed. The
first whole `signoff run` in CI then stopped the ron and sense_branch rows with
"schematic of sultrio_seq: there is no file cells/sultrio_seq.spice", so the
sense bench never ran and the planted swapped_force_bits fault could catch
nothing.

Cause: `signoff run` looks for a schematic of every cell that a deck uses, and
does not take the netlist key there.

Fix: the [[cell]] entry gives the synthesised netlist as the sequencer's
`schematic`. A run of the sense rows alone through `signoff run --only spec`
passed ron at every corner, and the next CI run passed both rows and caught
the fault.

A smaller trap of the same block: the stock flow picked a clock delay cell
(clkdlybuf4s15_1) as port buffer on sky130hd, so flow/config.mk names buf_2 in
BUFFER_PORTS_ARGS.
