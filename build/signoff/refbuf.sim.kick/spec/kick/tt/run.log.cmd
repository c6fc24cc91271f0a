cd /work/main/build/signoff/refbuf.sim.kick/spec/kick/tt && stdbuf -oL ngspice -b /work/main/build/signoff/refbuf.sim.kick/spec/kick/tt/run.sp
