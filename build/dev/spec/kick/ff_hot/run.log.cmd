cd /work/main/build/dev/spec/kick/ff_hot && stdbuf -oL ngspice -b /work/main/build/dev/spec/kick/ff_hot/run.sp
