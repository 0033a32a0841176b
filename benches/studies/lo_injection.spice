* ------------------------------------------------------------------------------
* lo_injection.spice    known tone at flo in series with RS
* ------------------------------------------------------------------------------
* The lines go after the conversion deck's own control block, with RS moved
* from SRC to INJ, so that VINJ adds an EMF of inject_dbm available power at
* flo to the port. The hand value is that EMF through the divider of RS and
* the port, which is read from the RF tone at frf. An .ac with the LO static
* gives a divider 0.12 dB below that of the switching core.
.param inject_dbm=-40
.param vinj={sqrt(400*1e-3*10**(inject_dbm/10))}
.csparam vinj={vinj}
.csparam vemf={vemf}
VINJ INJ SRC sin(0 {vinj} {flo})
.control

* port divider
let port_rf_cos = v(port)*cos(2*pi*frf*time)
let port_rf_sin = v(port)*sin(2*pi*frf*time)
meas tran prc integ port_rf_cos from=50n to=100n
meas tran prs integ port_rf_sin from=50n to=100n
let port_divider = 2/50n*sqrt(prc^2 + prs^2)/vemf

* hand value
let inject_available_dbm = 10*log10(vinj^2/(8*50)/1m)
let lo_hand_dbm = inject_available_dbm + 20*log10(2*port_divider)
let lo_hand_error_db = abs(lo_leakage_dbm - lo_hand_dbm)
print port_divider inject_available_dbm lo_hand_dbm lo_hand_error_db
.endc
