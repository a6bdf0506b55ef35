* bench source-measure unit with cables

.subckt smu FORCE_PAD SENSE_PAD VSET REMOTE IMON VSS

* sense selection, local below about 0.9 V on REMOTE
Bweight weight VSS V = max(min((v(REMOTE) - 0.6) / 0.6, 1), 0)
Bsense sensed VSS V = v(force_local) * (1 - v(weight)) + v(sense_end) * v(weight)
Rin sense_end VSS 10G
Cin sense_end VSS 5p

* integrating error amplifier, about 35 kHz loop crossover: 125 uS into 500 pF, a time constant
* of about 4.5 us. At about 80 kHz (200 pF) the loop rang for over 200 us in the wwtv hold at ff_hot,
* where the sense tree and the 100 pF sense cable put a pole near 64 kHz (design review R6, by hand).
Gerror VSS integ VSET sensed 125u
Cinteg integ VSS 500p
Rinteg integ VSS 100meg

* loop break for the phase-margin bench, which sets an AC magnitude on it; 0 V everywhere else
Vloop command_in integ dc 0

* voltage compliance -0.2 to 2.4 V, with anti-windup
Bclamp integ VSS I = 1m * (max(v(integ) - 2.4, 0) + min(v(integ) + 0.2, 0))
* current-compliance anti-windup: the integrator tracks the output within 50 mV, where the
* output stage below is at 99.7% of its current limit, so a long charge of a cable at the limit
* does not wind it up into an overshoot; in normal operation the two are a few mV apart
Btrack integ VSS I = 10m * (max(v(integ) - v(force_meter) - 0.05, 0) + min(v(integ) - v(force_meter) + 0.05, 0))
Bcommand command VSS V = max(min(v(command_in), 2.4), -0.2)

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
.ends smu
