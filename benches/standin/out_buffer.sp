* out_buffer stand-in
.subckt out_buffer vdd vss inp inn en out div_clk
bo o vss v = (v(en)>0.6)*v(vdd)/2*(1+tanh(20*(v(inp)-v(inn))))
ro o out 1k
rd o div_clk 1k
co out vss 100f
cd div_clk vss 10f
.ends out_buffer
