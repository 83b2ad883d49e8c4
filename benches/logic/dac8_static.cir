dac8 model static output at every code in both ranges

@supplies@

vrange range_a 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0

N1 out fb fb vref range_a b0 b1 b2 b3 b4 b5 b6 b7 vdd 0 dac8model
.model dac8model dac8

.control
pre_osdi @model@
set num_threads=1
set wr_singlescale
set appendwrite
option numdgt=12

* row = 256 x range + code, at the bridge's high level of 1.8 V
let row = 0
while row < 512
  let range = floor(row / 256)
  let code = row % 256
  alter vrange dc = 1.8 * range
  let bit = 0
  while bit < 8
    alter vb{$&bit} dc = 1.8 * (floor(code / 2^bit) % 2)
    let bit = bit + 1
  end

  * an operating point that fails leaves no v(out), so its row is not written
  op
  wrdata @table@ code range v(out)
  destroy
  let row = row + 1
end
.endc

.end
