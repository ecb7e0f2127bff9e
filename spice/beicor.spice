* BEICOR top: wires the core, summer, start-up and buffer

.include core.spice
.include summer.spice
.include startup.spice
.include buffer.spice

.subckt beicor vdd vss vref range_high trim4 trim3 trim2 trim1 trim0
xcore vdd vss trim4 trim3 trim2 trim1 trim0 pg pv pn pcas q4 top mid released core
xsummer vdd vss pg pv pn pcas q4 top mid range_high sense summer
xstartup vdd vss pg pv released startup
xbuffer vdd vss pg pv sense vref buffer

* wire loads between blocks
xw_pg pg vss cparasitic c=60f  $ gate line across core, summer and buffer
xw_pv pv vss cparasitic c=60f  $ same for pv
xw_pn pn vss cparasitic c=40f  $ I_NL line to the summer
xw_pcas pcas vss cparasitic c=40f  $ cascode line to the core
xw_top top vss cparasitic c=20f  $ summer output into R_ref
xw_released released vss cparasitic c=40f  $ start-up's release into the core
xw_sense sense vss cparasitic c=20f  $ tap into the buffer
.ends beicor
