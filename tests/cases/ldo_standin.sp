* LDO STAND-IN
* An ideal regulator of known gain, poles, line feedthrough, output resistance and input noise.
* The amplifier has two poles; the output is a source behind ro that adds kline V(VDD) + kline2 V(VDD)^2
* + kvdda V(VDDA). Only rn is noisy, so the noise at VDDT is that of rn carried by the loop. The output
* current is drawn from VDD, as through a pass device, so that the VDD pin carries the load and the divider.
.subckt ldo VDD VDDA VREF PON VDDT VSENSE VSS a0=1000 p1=10k p2=100meg kline=0.5 kline2=0 kvdda=0 ro=1
+ rn=100k rtop=4.125k rbot=5.5k
Rn VREF VREFN {rn}
Rtop VSENSE FB {rtop} noisy=0
Rbot FB VSS {rbot} noisy=0

* AMPLIFIER
Ga VSS G VREFN FB {a0/1meg}
R1 G VSS 1meg noisy=0
C1 G VSS {1/(6.283185307179586*p1*1meg)}
E2 H2 VSS G VSS 1
R2 H2 H 1k noisy=0
C2 H VSS {1/(6.283185307179586*p2*1k)}

* OUTPUT
Bline LINE VSS V = {kline}*V(VDD) + {kline2}*V(VDD)*V(VDD) + {kvdda}*V(VDDA)
Eout VI LINE H VSS 1
Vout VI VO 0
Rout VO VDDT {ro} noisy=0
Fpass VDD VSS Vout 1
Rpon PON VSS 1meg noisy=0
Rvdda VDDA VSS 1meg noisy=0
.ends ldo
