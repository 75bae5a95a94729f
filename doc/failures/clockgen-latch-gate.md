# Transparent-latch clock gate gives a runt phase pulse

A clock gate made of a transparent latch on the delayed clock, enabled by pump_on, was
checked by stepping through its timing before it was built. It fails after an odd number of
skipped edges. The latch holds the delayed clock's value from before the first skipped edge.
When pump_on rises again 5 to 35 ns after a later edge, the delayed clock still shows the
value from before that edge, which after an odd count differs from the held value, so the
phases flip at once and flip back when the delayed edge arrives. The pump would see a runt
phase of 15 to 60 ns.

## Fix

The phases come from a toggle flip-flop instead. Each clk edge opens a short window 52 to
82 ns later, and the window clocks the toggle only while pump_on and en are high. Both are
steady by the time the window opens, so the toggle clock has no runt pulse. A scratch run
with pump_on low for one, two and three edges in turn and en dropped for 0.9 us gave full
swings only, each 68 ns after its clk edge at tt.
