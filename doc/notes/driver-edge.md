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

Fixed by a wider XM22, 400 um in 80 fingers for 360 um in 72. The same bench then read 71.7 ps
at tt, 91.5 ps at ss_hot and 94.9 ps at ss_cold (development tree, before the duty loops went
in). The row driver_edge still holds the edge at tt only, where CI runs the model bench with the
model row, so the slow corners rest on these runs.
