* Reader and tag antenna for the circlet-front benches
* CARRIER AND TAG LOOP
.param f_carrier = 13.56meg
.param w_carrier = {2*3.141592653589793*f_carrier}
.param l_tag = 100n
.param q_tag = 30
.param r_tag = {w_carrier*l_tag/q_tag}
.param c_chip_nom = 3p
.param c_tune = {1/(w_carrier*w_carrier*l_tag) - c_chip_nom}

* READER
.param r_source = 50
.param l_reader = 1u
.param r_reader = 2
.param c_reader = {1/(w_carrier*w_carrier*l_reader)}
.param k_couple = 0.02

* Source node SRC is the open-circuit reader voltage, behind r_source.
* The reader coil current is (v(SRC) - v(RDR)) / r_source.
.subckt field src rdr la lb
rsource src rdr {r_source}
creader rdr r1 {c_reader}
rreader r1 r2 {r_reader}
lreader r2 lb {l_reader}
ltag la t1 {l_tag}
rtag t1 lb {r_tag}
ctune la lb {c_tune}
kcouple lreader ltag {k_couple}
.ends field
