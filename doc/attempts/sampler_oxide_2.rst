Bootstrap oxide at ff_hot, attempt 2: a slower pass gate
========================================================

On the schematic switch, a kit capacitor of about 12 or 25 fF on the pass gate cut the pass device's peak to 1.982 V at ff_hot, but its slower edge raised the charge device's peak to 2.00 and 2.01 V. A long pass-gate pull-down raised the pass gate to 1.821 V at tt, and a 2 um pass device brought back the stress from gate to bottom plate.

Result: none of these was kept, since each moved the excess to another device.
