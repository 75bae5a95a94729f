# Pump bench lost and gained clock edges

The first cuts of the pump bench ran with a 5 ns and then a 2 ns maximum step to save time. At ss_hot with vout held at 2.5 V, the 5 ns run dropped one phase toggle (no edge at 3.34 us), and at ff_hot the 2 ns run added a runt pulse 15 ns after a normal edge. Each error moves the average current of a short window by several percent, in either direction.

The cause is the clockgen's one-shot timers, which need a fine step to resolve their ramps. With a 1 ns step the phases toggle every 250 ns at every corner tried. The bench now uses a 1 ns step, and the windows were shortened to keep it near 40 s of CPU.
