# Model bench DC sweeps at ff_cold

The model bench reads each branch's conductance from DC sweeps of the drawn
core's extraction. At ff_cold every sweep point failed Newton's first attempt,
and ngspice stepped gmin and then the sources at each one, so the bench took
about 14 minutes there against under 2 at the other corners (`signoff sim
signoff/sultrio.toml model --corner CORNER --samples 0`, outside CI).

Cause: the sense gates' select inverters. With them taken out of the deck,
Newton converges at every point, and with them in, the gmin steps fail first
and only source stepping finds the point. Why they resist only at ff_cold was
not looked into.

Fix: the DC deck sets `.option gminsteps=0`, so ngspice goes straight to source
stepping. The whole bench then takes about 2.5 minutes at ff_cold. Other
corners never step. The model row is judged at tt only, so CI does not meet
this corner.
