cd /work/main/build/signoff/refbuf.sim.loop/spec/loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/refbuf.sim.loop/spec/loop/tt/run.sp
