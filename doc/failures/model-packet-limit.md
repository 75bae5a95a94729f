# Model start-up late at ss_cold

With the packet limit taken from the pump bench's settled run at 2.5 V, the real-number model
reached 7.0 V at ss_cold in 39.8 us, against 34.8 us on transistors (14% late, over the 10%
of model_agreement). With the limit taken from an empty chain alone it was about 10% early.

## Cause

The settled run at 2.5 V carries the packet of its weakest stage. At ss_cold its upper stages
have steps near 0.5 V and pass only 1.09 pC an edge. During a real start-up the first stage
draws more: a probe in series with the pump's vdd pin showed about 1.46 pC an edge while v1 was
below 0.8 V, falling to about 1.2 pC as v1 rose to 1.3 V. Neither run alone follows that fall.

## Fix

The model bench runs the 2.5 V hold twice, once settled and once from an empty chain, and takes
the mean of the two packets as the limit. The node capacitance now follows the corner's MIM
unit, so the stored charge agrees (178 pC at ss_cold through the vdd pin, 177 pC in the model).
The model is within 5% at every corner (doc/model.rst).
