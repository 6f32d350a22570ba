* strike current into one ohm

vsupply vdd 0 0
rload struck 0 1
{source}
.tran 0.1p 400p 0 0.1p
.save v(struck)
.end
