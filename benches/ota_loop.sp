* ENSOR core loop gain, sensor inserted
* ============================================================================
* ota_loop.sp  Loop gain of the core loop closed by the OTA, whole circuit
* ============================================================================
* The loop is broken where ensor_open leaves it open, between the OTA output
* and the leg gates, and the injection sits inside a wrapper. The leg side
* keeps the name vgp, so the starting guesses of the other benches apply.

.include spice/ensor.spice
.include benches/nodesets_corner.spice

.subckt ensor_broken vdd vdda vddd vss vref vdds pulse sense_en
xloop    vdd vdda vddd vss vref vdds pulse sense_en vgp_ota vgp  ensor_open

* series voltage and shunt current injection, one at a time
vinject  vgp  vgp_ota  dc 0 ac 1
iinject  vss  vgp_ota  dc 0 ac 0
.ends ensor_broken

* ----------------------------------------------------------------------------
* Supplies and device under test
* ----------------------------------------------------------------------------

vsupply  supply  0     {vdd}
rvdd     supply  vdd   1
rvdda    supply  vdda  1
vdigital digital 0     {vddd}
rvddd    digital vddd  1

* Sensor parked, mission mode
vsense   sense_source 0  0
rsense   sense_source sense_en  50

xdut  vdd vdda vddd 0 vref vdds pulse sense_en  ensor_broken

cvref   vref  0  1p
cpulse  pulse 0  5f

* ----------------------------------------------------------------------------
* Loop gain from both injections
* ----------------------------------------------------------------------------
* Neither injection alone is exact here, because the OTA output impedance
* is not small against the leg gates above 1 MHz. The two are combined as
* T = (Tv Ti - 1) / (Tv + Ti + 2).

* The drawn blocks come back from extraction without selft=0 on their
* npn13G2 instances, so self-heating is switched off here for every one, as
* the schematics do, before the first analysis.
.control
alterparam npn13g2 selft=0
reset
save xdut.vgp xdut.vgp_ota v.xdut.vinject#branch
ac dec 20 1 1g
let voltage_gain = -v(xdut.vgp_ota) / v(xdut.vgp)

alter @v.xdut.vinject[acmag] = 0
alter @i.xdut.iinject[acmag] = 1
ac dec 20 1 1g
let current_gain = (1 + i(v.xdut.vinject)) / (-i(v.xdut.vinject))

let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
set wr_singlescale
set wr_vecnames
wrdata ota_loop.dat magnitude phase
.endc

.end
