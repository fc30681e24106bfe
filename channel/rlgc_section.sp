* ------------------------------------------------------------------------------
* rlgc_section.sp   sections of a three-conductor coupled line
* ------------------------------------------------------------------------------
* Conductors 1 and 3 are the aggressors, 2 the victim. Per-metre values come in
* as parameters and len is the section length. A section with lumps=N carries
* the DC, skin and dielectric loss of N sections and the L and C of one. Needs
* branches.param.

.subckt rlgc_section a1 a2 a3 b1 b2 b3 vss len=1m lumps=1 l=320n lm=0 cg=130p cm=0 rdc=0 rs=0 tand=0
.param lossy = {len*lumps}

* skin branches, R || L with corners skin_f1..3
.param rk1 = {skin_a1*rs*sqrt(skin_f1)*lossy}
.param rk2 = {skin_a2*rs*sqrt(skin_f2)*lossy}
.param rk3 = {skin_a3*rs*sqrt(skin_f3)*lossy}
.param lk1 = {rk1/(6.283185307*skin_f1)}
.param lk2 = {rk2/(6.283185307*skin_f2)}
.param lk3 = {rk3/(6.283185307*skin_f3)}

* dielectric branches, R - C with corners diel_f1..2
.param cd0 = {cg*(len+diel_c0*tand*lossy)}
.param cd1 = {diel_b1*cg*tand*lossy}
.param cd2 = {diel_b2*cg*tand*lossy}
.param rd1 = {1/(6.283185307*diel_f1*cd1)}
.param rd2 = {1/(6.283185307*diel_f2*cd2)}

* conductor 1
R1dc  a1  s1a  {rdc*lossy}
L1    s1a s1b  {l*len}
R1k1  s1b s1c  {rk1}
L1k1  s1b s1c  {lk1}
R1k2  s1c s1d  {rk2}
L1k2  s1c s1d  {lk2}
R1k3  s1d b1   {rk3}
L1k3  s1d b1   {lk3}
C1g   b1  vss  {cd0}
R1d1  b1  d1a  {rd1}
C1d1  d1a vss  {cd1}
R1d2  b1  d1b  {rd2}
C1d2  d1b vss  {cd2}

* conductor 2
R2dc  a2  s2a  {rdc*lossy}
L2    s2a s2b  {l*len}
R2k1  s2b s2c  {rk1}
L2k1  s2b s2c  {lk1}
R2k2  s2c s2d  {rk2}
L2k2  s2c s2d  {lk2}
R2k3  s2d b2   {rk3}
L2k3  s2d b2   {lk3}
C2g   b2  vss  {cd0}
R2d1  b2  d2a  {rd1}
C2d1  d2a vss  {cd1}
R2d2  b2  d2b  {rd2}
C2d2  d2b vss  {cd2}

* conductor 3
R3dc  a3  s3a  {rdc*lossy}
L3    s3a s3b  {l*len}
R3k1  s3b s3c  {rk1}
L3k1  s3b s3c  {lk1}
R3k2  s3c s3d  {rk2}
L3k2  s3c s3d  {lk2}
R3k3  s3d b3   {rk3}
L3k3  s3d b3   {lk3}
C3g   b3  vss  {cd0}
R3d1  b3  d3a  {rd1}
C3d1  d3a vss  {cd1}
R3d2  b3  d3b  {rd2}
C3d2  d3b vss  {cd2}

* coupling to neighbours
K12   L1  L2   {lm/l}
K23   L2  L3   {lm/l}
C12   b1  b2   {cm*len}
C23   b2  b3   {cm*len}
.ends rlgc_section

* ------------------------------------------------------------------------------
* Lossless section
* ------------------------------------------------------------------------------

.subckt lc_section a1 a2 a3 b1 b2 b3 vss len=1m l=320n lm=0 cg=130p cm=0
L1    a1  b1   {l*len}
L2    a2  b2   {l*len}
L3    a3  b3   {l*len}
C1g   b1  vss  {cg*len}
C2g   b2  vss  {cg*len}
C3g   b3  vss  {cg*len}
K12   L1  L2   {lm/l}
K23   L2  L3   {lm/l}
C12   b1  b2   {cm*len}
C23   b2  b3   {cm*len}
.ends lc_section

* ------------------------------------------------------------------------------
* Four sections, loss lumped into the last
* ------------------------------------------------------------------------------
* A lossless section costs two unknowns a conductor against eleven for a lossy
* one. Lumping the loss of four sections into one moved the long ladder's loss
* at 7 GHz by 0.013 dB and its pulse by 1.4 mV a volt, where halving the number
* of whole sections moved the pulse by tens of mV.

.subckt rlgc_group a1 a2 a3 b1 b2 b3 vss len=4m l=320n lm=0 cg=130p cm=0 rdc=0 rs=0 tand=0
X1    a1    a2    a3    n1_1  n1_2  n1_3  vss lc_section len={len/4} l={l} lm={lm} cg={cg} cm={cm}
X2    n1_1  n1_2  n1_3  n2_1  n2_2  n2_3  vss lc_section len={len/4} l={l} lm={lm} cg={cg} cm={cm}
X3    n2_1  n2_2  n2_3  n3_1  n3_2  n3_3  vss lc_section len={len/4} l={l} lm={lm} cg={cg} cm={cm}
X4    n3_1  n3_2  n3_3  b1    b2    b3    vss rlgc_section len={len/4} lumps=4
+ l={l} lm={lm} cg={cg} cm={cm} rdc={rdc} rs={rs} tand={tand}
.ends rlgc_group
