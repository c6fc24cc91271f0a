cd /work/main/build/dev/spec/loop/ff_hot && stdbuf -oL ngspice -b /work/main/build/dev/spec/loop/ff_hot/run.sp
