noolin-cg-lna two-port stability
.include ../circuits/lna_cg.spice
.include ../circuits/lna_main_bias.spice
.include ../circuits/lna_aux_bias.spice
.include ../circuits/lna_cas_bias.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna.spice

vsupply vdd 0 {vdd}
.include pins.spice

* 50 OHM PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

xdut rf_in out iref g3 g2 g1 g0 a2 a1 a0 vdd 0 lna

.control
set num_threads=1
let mu_worst = 1e3

* gain codes 0, 8 and 15, each with auxiliary codes 0 and 7
foreach gain 0 8 15
  foreach aux 0 7
    alterparam gb0=0
    alterparam gb1=0
    alterparam gb2=0
    alterparam gb3=0
    if $gain = 15
      alterparam gb0=1
      alterparam gb1=1
      alterparam gb2=1
      alterparam gb3=1
    end
    if $gain = 8
      alterparam gb3=1
    end
    alterparam ab0=0
    alterparam ab1=0
    alterparam ab2=0
    if $aux = 7
      alterparam ab0=1
      alterparam ab1=1
      alterparam ab2=1
    end
    reset
    sp dec 20 0.1g 50g
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
    let mu_case = minimum(mu)
    echo "case gain $gain aux $aux: mu $&mu_case"
    if mu_case < mu_worst
      let mu_worst = mu_case
    end
    destroy all
  end
end
echo "mu_min = $&mu_worst"
.endc

.end
