cd /work/main/build/dev_mc/spec/loop/ff_hot && stdbuf -oL ngspice -b /work/main/build/dev_mc/spec/loop/ff_hot/run.sp
