# Pump node held above 0.5 V after disable

The discharge bench starts from regulated levels at 8.1 V and drops en. At ss_hot (1.6 V,
85 C) vout fell below 0.5 V in 0.25 us, but v5 still stood at 0.94 V 20 us after disable,
against the 0.5 V limit of the project's residual rows. Every other corner and crossing ended
below 3 mV. Started from 7.5 V, the same run left v5 at 0.47 V.

## Cause

The node switches were 0.42 um wide at L = 4 um, sized to drain one stage each. With the input
clamp on every stage well, a stage whose output falls below its input connects its well to that
input. Once vout has gone, the stage 6 clamp holds that well near v5 while the flying nodes sit
0.7 V higher, so the pMOS drain junctions forward bias and the flying charge reaches v5 through
the well (0.56 uA of the 0.72 uA in the clamp at 20 us) as well as through the nMOS pair. About
2.1 uA still flowed into v5 at 20 us, which is what a 0.42 um switch sinks at 0.94 V with 1.6 V
on its gate at 85 C. With the clamps taken out of a scratch copy of the pump, the same bench
left v5 at 5 mV. A wider switch on v5 alone moved the charge to v4, which then held 0.15 V.

## Fix

A first fix widened all five node switches to 1.26 um at L = 4 um, which left every node below
0.5 V 6.6 us after disable at ss_hot. The final one comes from the clamp's own gate stress (see
the note on the stage 6 clamp at disable): the node switches are now 1 um at L = 0.5 um and the
vout switch three of them, so every node falls at about the same rate. In the discharge bench and
the regulation bench every pump node is then below a millivolt 20 us after disable.
