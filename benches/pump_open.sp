pump_open: open-loop pump level in both strengths

* supply start, enable, BOOST and TRIP times
* VDD ramps from vdd_start*vdd to vdd over the first 50 ns, so vdd_start=1 holds it
* steady from time zero. BOOST is boost_first until t_boost and the other level
* after it. TRIP is low until t_trip and high after it, or high and then low with
* trip_first=1.
.param vdd_start=0 t_enable=200n t_boost=2u boost_first=1 t_trip=3.8u trip_first=0 cload=2p

* supplies and pins
VVDD VDD 0 pwl(0 {vdd_start*vdd} 50n {vdd})
VVSS VSS 0 0
VCLKSRC CLKSRC 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
RCLK CLKSRC CLK 1k
VENSRC ENSRC 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
REN ENSRC EN 1k
VBIAS BIAS_OK 0 {vdd}
VBOOSTSRC BOOSTSRC 0 pwl(0 {boost_first*vdd} {t_boost} {boost_first*vdd} {t_boost+1n} {(1-boost_first)*vdd})
RBOOST BOOSTSRC BOOST 1k

* Hold TRIP low for the ramp, then high to read the idle current.
VTRIP TRIP 0 pwl(0 {trip_first*vdd} {t_trip} {trip_first*vdd} {t_trip+1n} {(1-trip_first)*vdd})

* pump, wired as in korlin_boost
XDRV CLK EN EN TRIP BIAS_OK BOOST CLKG PH1 PH2 K1 K2 PH1X PH2X K1X K2X VDD VSS clock_driver
XLOW VDD V1 PH1 PH2 K1 K2 VSS pump_stage side=12.5 wn=4 wp=4
XUP V1 VOUT PH1 PH2 K1 K2 VSS pump_stage side=12.5 wn=4 wp=4
XLOWX VDD V1 PH1X PH2X K1X K2X VSS pump_stage side=17.5 wn=6 wp=6
XUPX V1 VOUT PH1X PH2X K1X K2X VSS pump_stage side=17.5 wn=6 wp=6
Cwire_V1 V1 VSS 10f

* loads
* The sense path draws 1 uA at 3.3 V and the clamp's detector about 0.6 uA
* at 4.3 V, both from resistor strings, so each is a resistor here.
CLOAD VOUT 0 {cload}
RSENSE VOUT 0 3.3Meg
RDETECT VOUT 0 7.2Meg

.option method=gear
.tran 0.1n 4.4u
.save v(VOUT) v(V1) i(VVDD) v(PH1X) v(PH2X)

* open-circuit level in each strength
* With 2 pF the level settles within about 1 us in either strength, from 0 V or
* from the other strength.
.meas tran vopen_boost_v avg v(VOUT) from={t_boost-0.6u} to={t_boost-0.1u}
.meas tran vopen_regulation_v avg v(VOUT) from={t_trip-0.6u} to={t_trip-0.1u}
.meas tran open_fraction param='vopen_boost_v/(3*vdd)'
.meas tran open_fraction_regulation param='vopen_regulation_v/(3*vdd)'

* second bank's phases in each strength
* Both phases high about 45% of the time each while BOOST is high, and held
* low while it is low.
.meas tran ph1x_boost avg v(PH1X) from={t_boost-0.6u} to={t_boost-0.1u}
.meas tran ph2x_boost avg v(PH2X) from={t_boost-0.6u} to={t_boost-0.1u}
.meas tran ph1x_regulation avg v(PH1X) from={t_trip-0.6u} to={t_trip-0.1u}
.meas tran ph2x_regulation avg v(PH2X) from={t_trip-0.6u} to={t_trip-0.1u}
.meas tran second_bank_boost_duty param='(ph1x_boost+ph2x_boost)/vdd'
.meas tran second_bank_idle_duty param='(ph1x_regulation+ph2x_regulation)/vdd'

* supply current, pumping in each strength and idle
.meas tran ivdd_boost avg i(VVDD) from={t_boost-0.6u} to={t_boost-0.1u}
.meas tran ivdd_regulation avg i(VVDD) from={t_trip-0.6u} to={t_trip-0.1u}
.meas tran ivdd_idle avg i(VVDD) from={t_trip+0.2u} to=4.4u
.meas tran supply_boost_ua param='-ivdd_boost*1e6'
.meas tran supply_regulation_ua param='-ivdd_regulation*1e6'
.meas tran supply_idle_ua param='-ivdd_idle*1e6'
.end
