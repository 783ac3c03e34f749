# Plate edges too fast for the off auxiliaries

Seen in dev runs of fast_load at tt: the plates moved in 0.22 to 0.34 ns
(10 to 90%), and every switch gate rose 0.45 to 0.54 V above its n-well after
the plate under its output node fell. The kick lines rose 0.45 V above vg2.

Cause: each switch gate is held to the kick line by its 150 fF kick
capacitor and follows its output node only through the off auxiliary, whose
time constant is about 0.35 ns.

First fix, no effect: predrivers with 0.5 um long pull-downs (p side) and
pull-ups (n side). The plate edges stayed at 0.3 to 0.4 ns, because the
output devices still switch fast once their gates pass threshold.

Fix: the slow side of every predriver is 1 um (segment 0) and 1.5 um
(shared predrivers) long, while the fast side stays at 0.13 um, so each
output device turns off fast and on slowly with no crowbar current. The
plate edges now take 0.6 to 1.0 ns, the gate overshoot fell to 0.42 to
0.48 V on the middle stages and 0.27 to 0.30 V on stage 1, and the kick lines
to 0.29 to 0.36 V above vg2 (dev runs at tt, slow and fast; whether the
core was its schematic or its extracted layout was not recorded). The
clean-clone sign-off run of 1cae1dc, with the core extracted, gives a
stage-1 overshoot of 0.27, 0.30 and 0.27 V at tt, slow and fast. The source
to well bias before the kick is unchanged (0.59, 0.65 and 0.54 V in that
run).
