-I.
varclk_params.sv
vi.sv
rbias.sv
line.sv
div8.sv
pfd.sv
cp.sv
lf.sv
obuf.sv
varclk_plant.sv
