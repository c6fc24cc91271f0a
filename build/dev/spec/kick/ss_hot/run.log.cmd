cd /work/main/build/dev/spec/kick/ss_hot && stdbuf -oL ngspice -b /work/main/build/dev/spec/kick/ss_hot/run.sp
