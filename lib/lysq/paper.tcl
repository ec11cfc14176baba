namespace eval lysq::paper {
    namespace export q_nb r_fm q_wb l_s_match bandwidth
    namespace import ::lysq::check::*

    # Section II of "An Ultra-Wideband CMOS Low Noise Amplifier for 3-5-GHz
    # UWB System", in SI units and angular frequencies.

    # equation (1)
    proc q_nb {R_s omega_T L_s omega_0 C_gs} {
        positive q_nb R_s $R_s
        positive q_nb omega_T $omega_T
        nonnegative q_nb L_s $L_s
        positive q_nb omega_0 $omega_0
        positive q_nb C_gs $C_gs
        expr {1.0 / (($R_s + $omega_T * $L_s) * $omega_0 * $C_gs)}
    }

    # A_v is the signed open-loop gain from gate to drain, negative for the
    # inverting cascode, so R_fM is R_f/(1 + |A_v|).
    proc r_fm {R_f A_v} {
        positive r_fm R_f $R_f
        below r_fm A_v $A_v 1
        expr {double($R_f) / (1.0 - $A_v)}
    }

    # equation (2)
    proc q_wb {R_s omega_T L_s L_g R_fM omega_0 C_gs} {
        positive q_wb R_s $R_s
        positive q_wb omega_T $omega_T
        nonnegative q_wb L_s $L_s
        nonnegative q_wb L_g $L_g
        positive q_wb R_fM $R_fM
        positive q_wb omega_0 $omega_0
        positive q_wb C_gs $C_gs
        set series [expr {$R_s + $omega_T * $L_s + ($omega_0 * $L_g) ** 2 / $R_fM}]
        expr {1.0 / ($series * $omega_0 * $C_gs)}
    }

    proc l_s_match {R_s omega_T} {
        positive l_s_match R_s $R_s
        positive l_s_match omega_T $omega_T
        expr {double($R_s) / $omega_T}
    }

    proc bandwidth {omega_0 Q} {
        positive bandwidth omega_0 $omega_0
        positive bandwidth Q $Q
        expr {double($omega_0) / $Q}
    }
}
