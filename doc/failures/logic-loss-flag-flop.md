# Loss flag needed a set-and-reset flop

The first loss flag and the LOL bit were flops with two asynchronous controls, a set from ref_lost and the reset. The synthesis front end (read_slang) rejects a process with two asynchronous controls. Written instead as one asynchronous load, the flop reached the netlist as `$_ALDFF_`, which the flow's dfflibmap step leaves unmapped, because the kit's only flop with asynchronous controls is DFFASRHQNx1.

**Cause.** A flag that must set with no reference clock and also clear in reset was modelled as a set-and-reset flop.

**Fix.** ref_lost clocks a one-bit flop with a constant 1 on its data pin and a single asynchronous reset, which is driven by reset or by a release pulse from the reference domain once the loss has been seen and ref_lost has fallen. The loss is the OR of that flop and ref_lost, and the lol pin is the OR of the LOL flag and the loss, so both assert at once with no clock. Every flop now maps to DFFASRHQNx1.
