* bench SMU with its loop opened for injection

* This is smu.spice with the integrator output (INTEG) and the output-stage input (COMMAND_IN)
* brought out, because a deck cannot place the loop-gain injection source inside the stock
* subcircuit. The deck must join the two pins with a 0 V source. Keep every other line equal to smu.spice.
.subckt kelvin_smu FORCE_PAD SENSE_PAD VSET REMOTE IMON VSS INTEG COMMAND_IN

* sense selection, local below about 0.9 V on REMOTE
Bweight weight VSS V = max(min((v(REMOTE) - 0.6) / 0.6, 1), 0)
Bsense sensed VSS V = v(force_local) * (1 - v(weight)) + v(sense_end) * v(weight)
Rin sense_end VSS 10G
Cin sense_end VSS 5p

* integrating error amplifier, about 20 kHz loop crossover
Gerror VSS INTEG VSET sensed 125u
Cinteg INTEG VSS 1n
Rinteg INTEG VSS 100meg

* voltage compliance -0.2 to 2.4 V, with anti-windup
Bclamp INTEG VSS I = 1m * (max(v(INTEG) - 2.4, 0) + min(v(INTEG) + 0.2, 0))
Bcommand command VSS V = max(min(v(COMMAND_IN), 2.4), -0.2)

* output stage, 100 Ohm and 150 uA current compliance
Bout command force_meter I = 150u * tanh((v(command) - v(force_meter)) / (150u * 100))
Vmeter force_meter force_local 0
Bimon IMON VSS V = i(Vmeter) * 1e4

* force cable
Cforce_near force_local VSS 50p
Rforce_cable force_local force_far 0.5
Cforce_far force_far VSS 50p
Rforce_contact force_far FORCE_PAD 1

* sense cable
Csense_near sense_end VSS 50p
Rsense_cable sense_end sense_far 0.5
Csense_far sense_far VSS 50p
Rsense_contact sense_far SENSE_PAD 1
.ends kelvin_smu
