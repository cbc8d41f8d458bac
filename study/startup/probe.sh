#!/usr/bin/env bash
# Study helper: bash probe.sh NAME CORNER CASE(ramp|zero) "nodes" [step_us]
cd "$(dirname "$0")/../.."
name=$1; corner=$2; case=$3; nodes=$4; step=${5:-5}
src=study/startup/$name/out/spec/startup/$corner
d=$(mktemp -d /tmp/probe.XXXX)
cp $src/* $d/ 2>/dev/null; printf "set ngbehavior=hsa\nset ng_nomodcheck\n" > $d/.spiceinit
python3 - "$d/run.sp" "$case" "$nodes" "$d/w.txt" <<'PY'
import sys
p,case,nodes,out=sys.argv[1:5]
s=open(p).read()
vecs=" ".join("v(xdut.%s)"%n if n not in ("vref","vdd") else "v(%s)"%n for n in nodes.split())
parts=s.split("alterparam ns = 0\nreset\n")
head=parts[0]; ramp=parts[1]; zero=parts[2]
c0=s.find(".control"); 
if case=="ramp":
    body=ramp.split("let outside")[0]
else:
    body=zero.split("let outside")[0]
    head=head+"alterparam tramp = 1e-7\n"
# ramp block holds the zero case's alterparam at its end; cut it
body=body.replace("alterparam tramp = 1e-7\n","")
body+="set wr_singlescale\nwrdata %s %s\nquit 0\n.endc\n"%(out,vecs)
rest=s[s.find(".endc")+5:]
open(p,'w').write(head+"alterparam ns = 0\nreset\n"+body+rest)
PY
(cd $d && timeout 120 ngspice -b run.sp > ng.out 2>&1; cp ng.out /tmp/probe_last.out)
awk -v nodes="time $nodes" -v step=$step 'BEGIN{n=split(nodes,h," "); for(i=1;i<=n;i++) printf "%8s", h[i]; print ""; nx=0} {t=$1*1e6; if (t>=nx) {printf "%8.2f", t; for(i=2;i<=NF;i++) printf "%8.3f", $i; print ""; nx+=step}}' $d/w.txt
rm -rf $d
