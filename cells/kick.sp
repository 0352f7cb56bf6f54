* kick
.subckt kick early acq trim1 trim0 pbias nbias vring vdd vss
.ends kick
