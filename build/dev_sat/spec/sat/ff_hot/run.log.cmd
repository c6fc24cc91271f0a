cd /work/main/build/dev_sat/spec/sat/ff_hot && stdbuf -oL ngspice -b /work/main/build/dev_sat/spec/sat/ff_hot/run.sp
