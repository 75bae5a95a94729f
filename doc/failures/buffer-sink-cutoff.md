# Buffer nMOS output cut off under mismatch

In the first 40-seed run at ss_cold one seed gave 56 deg of phase margin against 78 deg
nominal. In that seed out_n carried 0.15 nA, so only the pMOS output drove the pin and the
Miller zero no longer sat near the output pole.

## Cause

The nMOS output carries 8 x (reference - replica). With a four-unit reference (2.7 uA at
ss_cold) the replica of out_p already took 2.5 uA nominally, because the short-channel
replica sits at a higher drain voltage than out_p and reads its current high. Mismatch then
pushed the difference to zero.

## Fix

The reference is now six units. At ss_cold out_n rests near 8 uA. Over 40 seeds the margin
spans 78 to 84 deg at ss_cold and 70 to 86 deg over all corners.
