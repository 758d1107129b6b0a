* Sagvane CMFB pair steering over plus and minus 0.5 V

.option method=gear reltol=1e-5 rshunt=1e12

* Drive the CMFB alone, outputs through 1 kohm
Vavdd avdd 0 {vdd}
Vcmfb_supply avdd_cmfb avdd 0
Xcmfb outp outn vocm cmc nb pb avdd_cmfb 0 cmfb

* Bias it with the bias cell's mirror built from kit devices
* The cell's 2 kohm link to nb carries no current and is left out, so the
* bench holds the CMFB alone when the bias cell is not drawn.
Vibias ibias_src 0 {vdd}
Iibias ibias_src nb 10u
XMN0 nb nb 0 0 sg13_hv_nmos w=20u l=4u ng=4
XMN1 pb nb 0 0 sg13_hv_nmos w=20u l=4u ng=4
XMP0 pb pb avdd avdd sg13_hv_pmos w=10u l=1u ng=2
Vvocm vocm_src 0 1.65
Rvocm vocm_src vocm 50
Voutp outp_src 0 1.65
Routp outp_src outp 1k
Voutn outn_src 0 1.65
Routn outn_src outn 1k

* Hold cmc at its balance voltage so that it takes the steered current
Vcmc cmc_src 0 1.65
Rcmc cmc_src cmc 1

.control
set num_threads=1

* Find the balance voltage of cmc with the node free
alter rcmc = 1e12
op
let cmc0 = v(cmc)
let tail = -i(vcmfb_supply)/4
set tail = "$&tail"
echo "cmc balance $&cmc0 V, device tail $&tail A"

* Hold cmc there and take the current the pairs draw from it
alter vcmc = $&cmc0
alter rcmc = 1
op
let drawn = -i(vcmc)
set balance = "$&drawn"

* Move pair A, then pair B, each gate 0.5 V above and below vocm
* A share is positive where more current leaves cmc as the output rises.
foreach index 1 2
  if $index = 1
    set pair = a
    set source = voutp
  else
    set pair = b
    set source = voutn
  end
  alter $source = 2.15
  op
  let share = (-i(vcmc) - $balance)/$tail*100
  set {$pair}_pos = "$&share"
  alter $source = 1.15
  op
  let share = ($balance + i(vcmc))/$tail*100
  set {$pair}_neg = "$&share"
  alter $source = 1.65
end

* Take the combined transconductance from a 10 mV common-mode step
alter voutp = 1.66
alter voutn = 1.66
op
let gcm = (-i(vcmc) - $balance)/10e-3*1e6

echo "share_a_pos_pct = $a_pos"
echo "share_a_neg_pct = $a_neg"
echo "share_b_pos_pct = $b_pos"
echo "share_b_neg_pct = $b_neg"
echo "g_cmfb_uav = $&gcm"

* Pick the largest share in size, and the smallest in the closing sense
let most = 0
let least = 1000
foreach share $a_pos $a_neg $b_pos $b_neg
  if abs($share) > most
    let most = abs($share)
  end
  if $share < least
    let least = $share
  end
end
echo "steer_max_pct = $&most"
echo "steer_min_pct = $&least"
.endc
.end
