* JONTO channel

.include spice/jonto_shaper.spice

.subckt jonto_channel in iref tot cmp t0 t1 t2 t3 t4 t5 search hold hyst0 hyst1 s2p s2n vdd vss vss_pre vddd vssd

* Bias and references
xbias iref ib_pre ib_sh1 ib_sh2 ib_disc vcm vdd vss bias

* Signal and dummy preamplifiers
* The pair returns to its own ground pin, so that another block's current steps do not
* move the wire's reference.
xpre in out_sig out_dum ib_pre vdd vss_pre preamp_pair

* Two shaper stages with hold switches
xshaper out_sig out_dum shp shn hold vcm ib_sh1 ib_sh2 s2p s2n vdd vss jonto_shaper

* Trim DAC and discriminator
xdac t0 t1 t2 t3 t4 t5 search dacp dacn vdd vss trim_dac
xdisc shp shn dacp dacn hyst0 hyst1 tot cmp ib_disc vdd vss vddd vssd discriminator

* Wire loads
* Preamplifier outputs run about 150 um to the shaper networks.
cw_sig out_sig vss 30f
cw_dum out_dum vss 30f
* The DAC sits beside the discriminator.
cw_dacp dacp vss 10f
cw_dacn dacn vss 10f
cw_tot tot vssd 10f
cw_cmp cmp vssd 10f

.ends jonto_channel
