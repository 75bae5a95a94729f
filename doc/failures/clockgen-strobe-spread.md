# Strobe width spread over the corners

The first strobe generator compared the buffered clock with a copy delayed by a poly
resistor into a MIM capacitor and read by an inverter. Its pulse was 14.4 ns wide at ff_cold
and 43.9 ns at ss_cold, against a window of 15 to 40 ns. The pump-edge window built the same
way opened 32 ns after the clk edge at ff, before pump_on has settled.

## Cause

Three effects add up. The corners move resistors and capacitors with the transistors, which
alone spreads an RC delay by 1.7x. At ss_cold Vtn + |Vtp| exceeds vdd, so the reading
inverter has a dead band and a falling ramp must drop to vdd - |Vtp| (0.3 of vdd) before the
output moves. The inverter behind the ramp then switches slowly, adding 11 ns at ss_cold and
4 ns at ff_cold.

## Fix

Every delay is now a one-shot per clk edge that times only on a rising ramp and is reset
while the clock is in the other state. The timing capacitor is mostly a pMOS gate tied to
vdd, which drops out once the ramp passes vdd - |Vtp|, so the slow corners lose capacitance
near the trip point. The reader has a strong pMOS, which raises its trip point at the fast
corners. The strobe now spans 18 to 32 ns and the window opens 52 to 82 ns after the edge
over the five corners, the 2.0 V runs at ss and passives crossed against transistors.
