# Gate MIMs too close to the bias via stacks

KLayout and Magic both flagged the four gate MIMs of the drawn core: capm.2b (bottom plate
to other metal3, 1.2 um) and capm.11 (MIM to unrelated metal3, 1.34 um).

Cause: each MIM was placed 0.4 um from the metal3 landing of its feed resistor's bias via
stack, the ordinary metal3 spacing, but a MIM's bottom plate and top plate need far more.

Fix: every MIM moved 1.2 um further out from the stack, so its plate edge clears the via
stack by 1.6 um.
