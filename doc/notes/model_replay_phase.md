# Model replay half a clock period late

Seen in the first dev runs of the model bench at tt: the error in fast mode
was 3.0 %, against 0.5 % once mended, and it sat at the hold-to-fast
hand-over.

Cause: the Icarus replay started its clk_fast and clk_hold half a period
after the deck's first edges. The controller's synchronizers then saw the
mode change on a later edge, so the model's hand-over, and with it the gap
in which nothing is pumped, fell at another time than in the transistor
record.

Fix: the replay clocks rise on the deck's own edges, the first 10 ns after
enable. A test in tests/test_model_fit.py checks that every rising edge of
the replayed clk lies within 1.5 ns of the deck's clock grid.
