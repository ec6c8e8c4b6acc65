* ---------------------------------------------------------------------------
* kick.spice : start charge for the tank at the bench
* ---------------------------------------------------------------------------
* The tank starts from its true operating point and a short differential
* current pulse, 4 pC or about 0.8 V differential peak on the 5 pF tank, near
* the settled swing. An .ic on tp and tn would fight the coil's DC short, and
* the inductor current that the operating point then found varied from run to
* run up to 0.65 A.
* An off-state run sets kick_ma = 0, because the kick's charge on the bias
* networks' filter capacitors takes hundreds of ns to leave.
.param kick_ma = 50
ikick xdut.tn xdut.tp dc 0 pulse(0 {kick_ma * 1m} 0 20p 20p 60p 1)
