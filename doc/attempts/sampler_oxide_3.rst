Bootstrap oxide at ff_hot, attempt 3: a stronger pass-gate hold on the extracted switch
=======================================================================================

On the extracted switch, bench switch_oxide at ff_hot gives 1.9857 V on the pass device (commit 8158248), with the pass gate pushed up to 6 mV above vdd by the rising control edges at each track start while its 0.42 um pull-up still holds it. Copies of the extracted netlist were edited and rerun. The pull-up at 1, 2 and 4 um gave 1.9833, 1.9817 and 1.9808 V on the pass device, but at 4 um the held gate fell 18 mV below vss at the track start and the charge device reached 1.998 V. A capacitor of 5 to 20 fF from the pass gate to vdd beside a 1 um pull-up gave 1.9829 to 1.9823 V, and slower pulse pfets (L of 0.5 um) gave 1.993 V.

Result: not kept. In the hold state the charge pfet and the pass pfet each have one terminal at vdd and one at vss by construction, so their oxides sit at the full supply, and the limit equals the highest supply. Every edge of the switch's own controls then pushes one of those nodes past a rail for tens of picoseconds, and each change moves the excess between devices without removing it. A bootstrap whose hold levels sit inside the rails needs a change of topology.
