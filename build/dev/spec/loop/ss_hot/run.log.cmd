cd /work/main/build/dev/spec/loop/ss_hot && stdbuf -oL ngspice -b /work/main/build/dev/spec/loop/ss_hot/run.sp
