operating points of the dac8 analog path and its model at the codes of the model bench's steps

vvdd vdd 0 {vdd}

.end
