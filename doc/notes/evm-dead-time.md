# Ring phase response for the EVM record

The evm bench fits the ring's response to a 60 degree step of the injection
phase, from a transistor lock run at tt, and drives the model with it. A plain
first-order fit with no delay read a 238 degree step at the output, where
tripling a 60 degree step gives 180 degrees.

Cause: the output phase does not move for about two nanoseconds after the
injection step, while the step passes the input buffer, the ring stage, the
phase buffer and the driver. A first-order curve through that flat start has
to overshoot its final value to follow the rest.

Fix: the fit has a dead time as well as a time constant. It now reads a
179.4 degree step, a 2.70 ns time constant and a 2.17 ns dead time, with 2.4
degrees rms of residual (evm bench at tt, in CI).
