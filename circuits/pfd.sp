* ratstrobe phase-frequency detector
.subckt pfd vdd vss ref fbk clkd reset up upb dn dnb

* up cell: arm while ref is low, set on the rise of ref, clear by clear
Nupap1 up_arm_pull clear vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: rearms well inside half a period
Nupap2 up_arm ref up_arm_pull vdd pmos_lvt nfin=2 l=20n $ 2 fins: as its stack partner
Nupan up_arm clear vss vss nmos_lvt nfin=8 l=20n $ 8 fins: fast arm fall keeps its spread out of the up width
Nupsp up_set_b up_arm vdd vdd pmos_lvt nfin=6 l=20n $ 6 fins: fast set_b rise keeps its spread out of the up width
Nupsn1 up_set_b ref up_set_stack vss nmos_lvt nfin=6 l=20n $ 6 fins: set_b settles before clear, keeps the transfer linear
Nupsn2 up_set_stack up_arm vss vss nmos_lvt nfin=6 l=20n $ 6 fins: as its stack partner
Nupip up_set up_set_b vdd vdd pmos_lvt nfin=5 l=20n $ 5 fins: drives mid and pass gate, settled inside the reset pulse
Nupin up_set up_set_b vss vss nmos_lvt nfin=5 l=20n $ 5 fins: as its pair
Nuplp up_flag up_set_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: light load on set_b, its delay is part of the reset pulse
Nupln up_flag up_set_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: as its pair
Nupmp up_mid up_set vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: mid and up together match pass gate and upb within 1 ps
Nupmn up_mid up_set vss vss nmos_lvt nfin=4 l=20n $ 4 fins: as its pair
Nupop up up_mid vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: two pump switch gates (0.6 fF) settle inside the 23 ps minimum pulse
Nupon up up_mid vss vss nmos_lvt nfin=3 l=20n $ 3 fins: as its pair
Nuptn up_set vdd up_pass vss nmos_lvt nfin=2 l=20n $ 2 fins: pass gate delay matches the mid inverter
Nuptp up_set vss up_pass vdd pmos_lvt nfin=2 l=20n $ 2 fins: as its pair
Nupbp upb up_pass vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: same drive and load as up
Nupbn upb up_pass vss vss nmos_lvt nfin=3 l=20n $ 3 fins: as its pair

* dn cell: the up cell on fbk
Ndnap1 dn_arm_pull clear vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: as the up cell
Ndnap2 dn_arm fbk dn_arm_pull vdd pmos_lvt nfin=2 l=20n $ 2 fins: as the up cell
Ndnan dn_arm clear vss vss nmos_lvt nfin=8 l=20n $ 8 fins: as the up cell
Ndnsp dn_set_b dn_arm vdd vdd pmos_lvt nfin=6 l=20n $ 6 fins: as the up cell
Ndnsn1 dn_set_b fbk dn_set_stack vss nmos_lvt nfin=6 l=20n $ 6 fins: as the up cell
Ndnsn2 dn_set_stack dn_arm vss vss nmos_lvt nfin=6 l=20n $ 6 fins: as the up cell
Ndnip dn_set dn_set_b vdd vdd pmos_lvt nfin=5 l=20n $ 5 fins: as the up cell
Ndnin dn_set dn_set_b vss vss nmos_lvt nfin=5 l=20n $ 5 fins: as the up cell
Ndnlp dn_flag dn_set_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: as the up cell
Ndnln dn_flag dn_set_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: as the up cell
Ndnmp dn_mid dn_set vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: as the up cell
Ndnmn dn_mid dn_set vss vss nmos_lvt nfin=4 l=20n $ 4 fins: as the up cell
Ndnop dn dn_mid vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: as the up cell
Ndnon dn dn_mid vss vss nmos_lvt nfin=3 l=20n $ 3 fins: as the up cell
Ndntn dn_set vdd dn_pass vss nmos_lvt nfin=2 l=20n $ 2 fins: as the up cell
Ndntp dn_set vss dn_pass vdd pmos_lvt nfin=2 l=20n $ 2 fins: as the up cell
Ndnbp dnb dn_pass vdd vdd pmos_lvt nfin=3 l=20n $ 3 fins: as the up cell
Ndnbn dnb dn_pass vss vss nmos_lvt nfin=3 l=20n $ 3 fins: as the up cell

* both set
* Each flag drives one upper and one lower device of the two stacks, so both flags carry the same load.
Nbp1 both_set_b up_flag vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: rises once either cell clears
Nbp2 both_set_b dn_flag vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: as its pair
Nbn1 both_set_b up_flag both_stack_1 vss nmos_lvt nfin=2 l=20n $ 2 fins: with the mirror stack, pulls down like one 2-fin device
Nbn2 both_stack_1 dn_flag vss vss nmos_lvt nfin=2 l=20n $ 2 fins: as its stack partner
Nbn3 both_set_b dn_flag both_stack_2 vss nmos_lvt nfin=2 l=20n $ 2 fins: mirror stack with the flags swapped
Nbn4 both_stack_2 up_flag vss vss nmos_lvt nfin=2 l=20n $ 2 fins: as its stack partner

* clear while both are set or until released
Ncp1 clear both_set_b vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: drives the clear gates of both cells (20 fins)
Ncp2 clear released vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: as its pair
Ncn1 clear both_set_b clear_stack vss nmos_lvt nfin=4 l=20n $ 4 fins: as the pull-up
Ncn2 clear_stack released vss vss nmos_lvt nfin=4 l=20n $ 4 fins: as its stack partner

* release on the first rise of clkd after reset falls
Nrap1 release_arm_pull reset vdd vdd pmos_rvt nfin=1 l=20n $ 1 fin: arms within half a clkd period
Nrap2 release_arm clkd release_arm_pull vdd pmos_rvt nfin=1 l=20n $ 1 fin: as its stack partner
Nran release_arm reset vss vss nmos_rvt nfin=1 l=20n $ 1 fin: reset asserts without a clock
Nrhp release_hold release_arm vdd vdd pmos_rvt nfin=2 l=20n $ 2 fins: overrides the keeper on reset
Nrhn1 release_hold clkd release_stack vss nmos_rvt nfin=2 l=20n $ 2 fins: overrides the keeper on the clkd rise
Nrhn2 release_stack release_arm vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as its stack partner
Nrkp release_hold released vdd vdd pmos_rvt nfin=1 l=40n $ 1 fin, 40 nm: weak keeper, holds the state if clkd stops
Nrkn release_hold released vss vss nmos_rvt nfin=1 l=40n $ 1 fin, 40 nm: as its pair
Nrip released release_hold vdd vdd pmos_rvt nfin=2 l=20n $ 2 fins: drives the clear gate and the keeper
Nrin released release_hold vss vss nmos_rvt nfin=2 l=20n $ 2 fins: as its pair

C1 up_arm_pull vss {cwire}
C2 up_arm vss {cwire}
C3 up_set_b vss {cwire}
C4 up_set_stack vss {cwire}
C5 up_set vss {cwire}
C6 up_flag vss {cwire}
C7 up_mid vss {cwire}
C8 up_pass vss {cwire}
C9 dn_arm_pull vss {cwire}
C10 dn_arm vss {cwire}
C11 dn_set_b vss {cwire}
C12 dn_set_stack vss {cwire}
C13 dn_set vss {cwire}
C14 dn_flag vss {cwire}
C15 dn_mid vss {cwire}
C16 dn_pass vss {cwire}
C17 both_stack_1 vss {cwire}
C18 both_stack_2 vss {cwire}
C19 both_set_b vss {cwire}
C20 clear vss {cwire}
C21 clear_stack vss {cwire}
C22 release_arm_pull vss {cwire}
C23 release_arm vss {cwire}
C24 release_hold vss {cwire}
C25 release_stack vss {cwire}
C26 released vss {cwire}
.ends
