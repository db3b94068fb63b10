Input gate overstressed at hold entry
=====================================

The stress bench showed 1.65 V from gate to source on ``xtgbn`` just after
``hld`` rose, with the input at VDD. CB's bottom was pulled to VSS by a strong
device while the guard node, which drives the NMOS half, was still near
VDD+Vin and fell only through a weak pull-down.

Fix: CB's bottom now falls through a small device (``xcbd``, 1 um), and the
lift node follows it through ``xtgln``, so ``xlift`` and ``xguard`` stay on with
VGS = -VDD and the gate, the guard and CB's top ride down together. The gate and
guard pull-downs start only when CB's bottom is below about 0.35 V, through the
release gate ``rel = NOR(cbb, hld_b)``.
