#!/usr/bin/env bash
# Study helper: slowest settle and worst error over a Monte Carlo out folder
d=$1
for f in $d/spec/startup/*/run.log; do
  awk -v f="$f" '/mirlaw case/{c=$3} /t_settle_us =/{t[c]=$3} /zero_err_pct =/{e[c]=$3} END{printf "%s %s %s %s %s\n", f, t["ramp"], t["zero"], e["ramp"], e["zero"]}' $f
done | awk '{split($1,p,"/"); n=p[length(p)-1]; for(i=2;i<=3;i++) if ($i+0>mt){mt=$i+0; mtn=n} for(i=4;i<=5;i++) if ($i+0>me){me=$i+0; men=n}; c++; if ($2+0>100||$3+0>100) slow++; if ($2+0>80||$3+0>80) s80++} END{printf "runs %d  slowest %.1f us (%s)  worst err %.3f %% (%s)  over100 %d  over80 %d\n", c, mt, mtn, me, men, slow, s80}'
