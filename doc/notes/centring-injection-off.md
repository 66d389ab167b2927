# Centring with the injection pair unbalanced

The first whole-chain run at tt tripled correctly but showed B 31 ps and C 23 ps
early on A with no mismatch, and an fi spur of -30.19 dBc
(`make tx`, tt, schematic, ring centred at vctrl_tt = 0.8474 V).

Cause: the centring generator held the injection pair as the input buffer
holds it when the clock idles (inj high, inj_b low). The pair then sends its
whole tail current into one output of stage 1, which shifts that stage's swing
and common mode. At vctrl = 0.8474 V the ring ran at 305.0 MHz that way and at
333.5 MHz with both injection gates at one level, which is how a toggling clock
looks on average and how the dummy pairs of stages 2 and 3 are biased. Locked at
305 MHz, the ring sat about 9% below its own frequency, close to the edge of its
lock range. Stage 1 took up the whole Adler phase, which shows as B and C early.

Fix: the generator centres the ring with no differential injection (both
injection gates at vdda, like the dummy pairs). A short unbalanced kick at the
start only breaks the ring's symmetry.

# Phase buffers turned swing into duty error

After recentring, the same tx run gave skew_b = -2.23 ps and skew_c = -12.21 ps,
but the duty errors of A, B and C were -153, -134 and -124 ps, and the 2fi spur
was -31.83 dBc with no mismatch. A diagnostic run of that deck with the inner
nets saved showed the ring's own differential outputs at 50% within 3.5 ps in
all three phases. The phase buffers added the error. Each is a mirror-load
amplifier that stretches one half-cycle by about 120 to 150 ps, and by an
amount that depends on the input swing. Stage 1 swings 0.31 V against 0.25 V
in stages 2 and 3, because the injection current adds to it.

Fix: the mirrored amplifier that was there only as a load is now used. Its
inverted output and the main path's are held complementary by a weak
cross-coupled inverter pair, which puts their crossing halfway between the two
stretched edges. In the same diagnostic deck the buffer outputs' duty errors
became -15.7, -13.8 and -14.7 ps, and at the core's inputs -20.4, -18.3 and
-19.3 ps, with skew_b = 0.79 ps and skew_c = -7.94 ps.
