* Bothmode tile clock, behavioural loop at 4 GHz (N = 16), tt

* supply and reference
.param vdd=0.7
.param tref=4n

* ring and V2I for the chosen band
.param f_target=4g iring_target=4m
.param f_low=3.6g f_high=4.5g
.param k_prop=4 alpha=0.01
.param kvi={f_target/iring_target}
.param i_low={f_low/kvi}
.param gm_v2i={(f_high - f_low)/(kvi*0.25)}
.param vint_preset={0.2 + (iring_target - i_low)/gm_v2i}

* pumps
.param icp_unit=2u
.param icp={8*icp_unit}
.param cint=10p
.param cramp=133.3f gm_ota=0.26m ilim_ota=30u $ 0.3 V/ns at 4 mA
.param t_reset=20p

* start: the 13th P0 rise after ring release makes the first DIV rise, which
* lands phase_step after the first REF rise (t_divider is P0 rise to DIV rise)
.param phase_step=100p
.param t_divider=8p
.param t_first=3.3n
.param t_enable={t_first + phase_step - t_divider - 12.25/f_target}

* loop gains from the parameters
.param slope={alpha*iring_target/cramp}
.param tpw={tref/2 - t_reset}
.param kp={tpw*gm_ota*k_prop*slope*kvi/f_target}
.param ki={tref*icp*gm_v2i*kvi/(cint*f_target)}
.csparam kp={kp}
.csparam ki={ki}
.csparam vint_preset={vint_preset}

.include blocks.sp

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {t_first - 10p} 20p 20p {tref/2 - 20p} {tref})

* static codes: band pins unused by the fit, M code 4, ICP code 8
vlow low 0 0
vhigh high 0 {vdd}
vvpre vpre 0 {vint_preset}
vring_en ring_en 0 pwl(0 0 {t_enable} 0 {t_enable + 1p} {vdd})

xpfd ref div low up upb dn dnb rst vdd 0 pfd reset_delay={t_reset}
xcp up upb dn dnb high low low low low low low vpre vint vdd 0 cp
+ iunit={icp_unit} cint={cint}
xthcp dive div ref rst high iramp low iprop vdd 0 thcp
+ cramp={cramp} gm={gm_ota} ilim={ilim_ota}
xv2i vint iprop iramp low high vcp vcn vdd 0 v2i
+ i_low={i_low} gm={gm_v2i} k_prop={k_prop} alpha={alpha}
xring vcp vcn low low low low ring_en p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring
+ kvi={kvi}
xdiv2 p0 div2 div2b vdd 0 div2
xdivm div2 high low low low div dive vdd 0 divm

.ic v(vint)={vint_preset}
.temp 25
.options method=trap
.tran 1p 350n 0 1p uic

.control
set numdgt=12
run
print kp ki vint_preset
wrdata loop.wrdata v(ref) v(div) v(vint)
.endc
.end
