# DCO core: the first cascoded tail switches left the DAC's units in triode

**Failure.** The tail DAC's switches sat in triode with their gates at VDD, so the
DAC's current followed the tail voltage with about 0.97 mS at tail code 40 (3.82 mA
at a 0.35 V tail, tt) and the tail's noise reached it. A first cascode put 8 um lvt
switches per unit with their gates at a copy of vgd (0.69 V). In a DC sweep of the
tail voltage with the bias block and the tank nodes held at 1.3 V, the units'
drains sat at 34 mV and the DAC gave 1.73 mA at a 0.35 V tail with 1.3 mS.

**Cause.** The lvt switch needs 0.65 V of gate-source voltage at 100 uA a unit in
8 um, which left the units no drain voltage.

**Fix.** The switches are 16 / 0.15 um nfet_01v8_lvt a unit. Their gate bias vcas
comes from a third copy of the follower, four times wider and loaded by a 40 um
resistor (about 21 uA), so it sits 0.54 V below vgf, at 0.806 V at tt. Each bit
drives its switch's gate from vcas or VSS through two nfets. The units' drains sit
at 0.13 to 0.14 V, and the units went from 45 to 49 um to keep the current of the
old DAC at a 0.35 V tail. The same sweep gave:

| corner | vcas | DAC current at a 0.35 V tail, code 40 | slope at 0.3 to 0.4 V |
|---|---|---|---|
| tt | 0.806 V | 3.82 mA | 0.38 mS |
| ss_hot | 0.813 V | 3.90 mA | 0.56 mS |
| ff_cold | 0.803 V | 3.84 mA | 0.33 mS |

The slope left is the units' own output conductance near their knee. Below a tail
of about 0.25 V (0.3 V at ss_hot) the switches leave saturation and the current
falls. vcas shares the copy's switched drain, so the DAC stays off through the
start-up boost.
