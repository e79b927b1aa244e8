* ============================================================================
* ensor.spice  ENSOR top level above the leaf schematics
* ============================================================================

.subckt ensor vdd vdda vddd vss vref vdds pulse sense_en
xloop vdd vdda vddd vss vref vdds pulse sense_en vgp vgp  ensor_open
.ends ensor

* ----------------------------------------------------------------------------
* ENSOR with the core loop open between the OTA output and the leg gates
* ----------------------------------------------------------------------------
* ensor closes the loop on vgp. The two ports are separate only so that the
* ota_loop bench can break it, as the mirror's two regulation ports are.

.subckt ensor_open vdd vdda vddd vss vref vdds pulse sense_en vgp_ota vgp_legs

* reference on the sensed rail
xcore    vdds vss vgp_legs va vb vref vbn  ensor_core
xota     vdds vss va vb vgp_ota vbn        ensor_ota
xstartup vdds vss vb vbn                   ensor_startup

* sensor
xmirror     vdd vdda vss vdds iout vbn regulate regulate  ensor_mirror
xintegrator vdda vss vddd iout vref vbn vdds pulse sense_en  ensor_integrator

* wire loads between blocks
xwire_vref  vref  vss  cparasitic c=40f
xwire_vbn   vbn   vss  cparasitic c=60f
xwire_vdds  vdds  vss  cparasitic c=80f
xwire_vgp   vgp_legs vss cparasitic c=20f

.ends ensor_open
