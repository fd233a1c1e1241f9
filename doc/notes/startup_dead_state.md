# Dead state with the outputs at 0 V

At ss, 1.62 V and -40 C with the outputs discharged, the OTA inputs start near 0 V and the pair
carries less than the fixed load halves. The stage-1 outputs go to vdd and the stage-2 PMOS
turns off. With the start-up pull-downs removed from a copy of the design, every VGA in the
startup bench stayed at 0 to 40 mV, at 0 dB with the mixer at VDD/2, in calibration mode, and
with the mixer rising from 0 V.

The CMFB block has a start-up device. An NMOS detector on the sensed output CM against a 1 uA
pull-up holds node st high while the output CM is below about one VT, and st turns on two
pull-downs on the stage-1 outputs. In normal operation st sits near 20 mV. The startup bench
now starts every VGA from discharged outputs and prints `recover_0db`.

The stb bench met the same two states: at ss_cold its operating point did not converge
directly and ngspice fell back to a transient operating point, which may settle in either. A
`.nodeset` of both outputs at VDD/2 now steers it to the working state, and the fallback is gone
from its log.
