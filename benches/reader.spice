* UNLOADED COPY
* Same antenna with the chip's nominal capacitance and no chip; .ac of it scales the reader
vfree srcfree 0 dc 0 ac 1
xfree srcfree rdrfree lafree 0 field
cfree lafree 0 {c_chip_nom}

* READER SOURCE
* Amplitude vpk*gain at the unloaded antenna; ENVELOPE (0 to 1) carries the ASK
.param gain = 1
bsource src 0 v = {vpk*gain} * v(envelope) * sin(w_carrier*time)
xfield src rdr lafield 0 field
vla lafield LA 0
