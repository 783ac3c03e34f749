# hold_load return window too short

Seen in a dev run of hold_load at the slow corner (core extracted, as in
the sign-off configuration): the measurement refused
the run because Vout still fell 20.03 mV/us at the end of the return window
(the limit is 20 mV/us), 3 us after the 50 uA load came back.

Cause: after mode rises, the pump runs in fast mode at 5 uA and Vout climbs
to about 4.35 V before the load returns; it then falls back toward the
50 uA level with a time constant of about 0.65 us at the slow corner, which
3 us does not fully cover.

Fix: the bench runs to 19 us, 4.5 us after the load's return. The clean
clone sign-off runs of 65bb781 and 1cae1dc, with the core extracted, then
measured vout_return_v at every corner (3.97 V at the slow corner).
