.subckt frontend LA LB VDD LM LMT0 LMT1 DEMOD CLK
xrect LA RFX VDD VDD LB rectifier
xstore VDD LB storage
xref VDD LB PB NB reference
xenv LA VDD LB NB LM ENV AVG envelope
xcmp ENV AVG DEMOD VDD LB PB NB comparator
xclk LA LB VDD NB CLK clock
xlm RFX LM LMT0 LMT1 LB loadmod
.ends frontend
