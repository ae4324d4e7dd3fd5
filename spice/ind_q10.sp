* ============================================================================
* ind_q10.sp            lumped inductors with a Q of 10 at 6 GHz
* ============================================================================
* The kit has no inductor model. Every inductor of PHODA is this lumped model,
* outside the drawn core. Rs = w0 L / 20 and Rp = 20 w0 L with w0 = 2 pi 6 GHz
* give Q = 20 x / (1 + x^2) for x = f / 6 GHz: 10 at 6 GHz, 8.2 or more from
* 3.1 to 10.6 GHz. w0 is written as a number because the parameter
* parser knows no pi.

* ----------------------------------------------------------------------------
* Single inductor
* ----------------------------------------------------------------------------
.subckt ind_q10 p n l=1n
.param w0 = 3.769911184e10
lcore   p      inner  {l}
rseries inner  n      {w0*l/20}
rshunt  p      n      {20*w0*l}
.ends ind_q10

* ----------------------------------------------------------------------------
* Coupled pair (k is stated by the instance)
* ----------------------------------------------------------------------------
.subckt ind_q10_pair p1 n1 p2 n2 l1=1n l2=1n k=0
.param w0 = 3.769911184e10
lfirst   p1      inner1  {l1}
rfirst   inner1  n1      {w0*l1/20}
rpfirst  p1      n1      {20*w0*l1}
lsecond  p2      inner2  {l2}
rsecond  inner2  n2      {w0*l2/20}
rpsecond p2      n2      {20*w0*l2}
kpair    lfirst  lsecond {k}
.ends ind_q10_pair
