* ref_buffer stand-in
.subckt ref_buffer vdd vss ref ref_p ref_n
bp rp vss v = v(vdd)/2*(1+tanh(20*(v(ref)-v(vdd)/2)))
bn rn vss v = v(vdd)/2*(1-tanh(20*(v(ref)-v(vdd)/2)))
rp rp ref_p 1k
rn rn ref_n 1k
cp ref_p vss 10f
cn ref_n vss 10f
.ends ref_buffer
