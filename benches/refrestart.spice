* reference restart after a brown-out of the rail
.include ../circuits/reference.spice
.param vlow = 0.4
.param tdrop = 150u
.param tedge = 3u
.param tsag = 20u
.param treturn = {tdrop + 2*tedge + tsag}
.csparam treturn = {treturn}
.csparam tstop = {treturn + 300u}

* SUPPLY WITH BROWN-OUT
* Start-up ramp as refstart, then a dip to vlow with 3 us edges
vramp vsrc 0 pwl(0 0 100u {vdd} {tdrop} {vdd} {tdrop + tedge} {vlow} {tdrop + tedge + tsag} {vlow} {treturn} {vdd})
rsup vsrc vdd 10

* DUT
xref vdd 0 pb nb reference

* UNIT MIRROR LOADS
vam vdd dn 0
xun dn nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup dp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdp dp 0 100k

.control
save vdd xref.sx nb pb vam#branch
tran 0.1u $&tstop 0 0.2u
let iu = i(vam)
let ifin = iu[length(iu)-1]
meas tran ibefore find i(vam) at=140u
if ifin < 10n
  echo "settle_us = 1000"
else
  let band = abs(iu - ifin) - 0.05*ifin
  let outside = band gt 0
  let tlast = vecmax(outside*time)
  let settle_us = 1e6*(tlast - treturn)
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
end
echo "unit current before the dip $&ibefore A, final $&ifin A"
.endc
.end
