cd /work/main/build/dev/spec/kick/ss_cold && stdbuf -oL ngspice -b /work/main/build/dev/spec/kick/ss_cold/run.sp
