* Boost rail filter

.option method=gear reltol=1e-4 rshunt=1e12

* Feed avdd through its pin resistance, with the tone source in series
Vavdd avdd_src 0 dc {vdd} ac 1
Ravdd avdd_src avdd 1

Xdut avdd vboost 0 vboost

* Stand in for the bootswitches' recharge and the refresh pumps
Iload vboost 0 dc 0

.control
set num_threads=1

* Take the tone's transfer from avdd to vboost
echo "running ac from avdd to vboost"
ac dec 50 100 10meg
let gain_db = db(v(vboost)/v(avdd))
meas ac tone_db find gain_db at=100k
meas ac f3db when gain_db=-3.0103
let atten_db = -tone_db
let pole_khz = f3db/1e3
echo "atten_db = $&atten_db"
echo "pole_khz = $&pole_khz"

* Load vboost with 1 uA
echo "running op with 1 uA from vboost"
alter Iload dc=1u
op
let drop = v(avdd) - v(vboost)

echo "drop_v = $&drop"
.endc
.end
