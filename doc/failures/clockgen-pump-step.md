# Pump pulls the phases through the crossing

With the drivers and series resistors tuned on a linear 12 pF load, the crossing bench was
run on a draft of the pump held at 7.5 V. The crossing fell to 0.38 of vdd at ss_cold and
rose to 0.58 at ff_hot, and each phase moved most of its swing in about 0.5 ns, far faster
than the 180 ohm resistors allow into 12 pF.

## Cause

During a transition the flying nodes float for a moment. When phi2 starts to fall, the
pMOS switches of the phi1 branches turn on and connect those flying nodes to the next
stage, and the phi1 line, which then has little capacitance of its own, follows them. The
phases therefore step together as soon as one of them starts, and the crossing is set by
which driver moves first by a few hundred picoseconds. At the cold corners the driver pMOS
is weakest and its gate needs the larger swing, so phi2 fell first and the crossing was
low.

## Fix

Cross-coupled keepers (pMOS 220 um, nMOS 50 um) sit directly on phi1 and phi2, so the
lines can only cross where the keepers trip. The predriver pMOS was cut from 3 to 2.2 times
its nMOS, which delays the driver nMOS turn-on most at the cold corners and balances the
head start of the nMOS there. On the committed pump the crossing bench now reads 0.49 to 0.54
over the five corners, and 0.50 to 0.55 over 200 mismatch seeds at 1.6 V at each temperature
end. The phases still step in 0.3 to 0.5 ns (20 to 80%) into the pump, which is the pump's
load and not the drivers' edge.
