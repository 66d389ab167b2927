# Driver edge at ss_cold

The driver's last PMOS (XM22 of sultrio_driver) is sized for a rising edge
under 100 ps at the slow corners. The model bench measures that edge at the
driver's output with the drawn core's input as its load (one driver from a
305 MHz source through 50 ohm, the core driving the L-match and 50 ohm). It
read 77.5 ps at tt, 98.5 ps at ss_hot and 104.1 ps at ss_cold, 10 to 90%
(`signoff sim signoff/sultrio.toml model --corner CORNER --samples 0`).

Cause: the slow PMOS at 1.62 V and -40 C pulls the final inverters' 1320 um of
gate up more slowly than the sizing assumed. The falling edge is 64.8 ps there,
so only the rising edge is over.

Not fixed. XM22 keeps its size, and its comment now says about 100 ps. The
row driver_edge holds the slower edge to 100 ps at tt, where CI runs the model
bench with the model row, so it does not see the ss_cold figure. At ss_cold the
stack gates see 124 ps rising and 72 ps falling from the final inverters, and
the output power and efficiency rows are met there (tx bench in CI). A wider
XM22 would load the stage before it and cost driver power at every corner for
a 4% miss at one.
