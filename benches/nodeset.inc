* Starting guesses (nodesets) for the operating point of the amplifier in the
* bench fixture (benches/fixture.inc): every net of pa_bias and pa_ota, the
* comparator's inner nets and its input (ibcmp), and the nets between the
* blocks.
* Why: from scratch, Newton's method does not converge on this circuit and
* ngspice falls back to gmin stepping (dynamic gmin stepping folds near
* gmin = 1.4e-8 S, then true gmin stepping converges): about 1.6 s an
* operating point, where a direct solution takes about 0.07 s. Every point of
* a `dc temp` sweep starts from scratch the same way, even 0.2 C from the last.
* Guesses from the same corner's own operating point let Newton converge
* directly (ss, -40 C: all six points of -40..85 C); guesses from another
* corner mostly do not (tt's at ss, -40 C: 15 of 19 operating points fell
* back). So the defaults below (tt, 27 C, 3.3 V, trim code 32, stage
* released) serve a deck's first operating point only, which may fall back;
* a deck then sets them from its own operating point (alterparam ns_...,
* then reset), with the lists of nets below.
* A guess only steers where Newton starts: the solution is the same within
* ngspice's tolerances (Iq within 2e-5 relative with and without guesses;
* the drift bench's figures the same to 5 digits at the five corners).
* nets between the blocks (pa_top)
.param ns_drain=3.15
.nodeset v(xtop.drain)={ns_drain}
.param ns_g=0.74
.nodeset v(xtop.g)={ns_g}
.param ns_ibdrv=2.14
.nodeset v(xtop.ibdrv)={ns_ibdrv}
.param ns_ibota=1.25
.nodeset v(xtop.ibota)={ns_ibota}
.param ns_itrim=1.83
.nodeset v(xtop.itrim)={ns_itrim}
.param ns_iunit=1.14
.nodeset v(xtop.iunit)={ns_iunit}
.param ns_rep_d=2.10
.nodeset v(xtop.rep_d)={ns_rep_d}
.param ns_vcas=2.09
.nodeset v(xtop.vcas)={ns_vcas}
.param ns_vg=0.74
.nodeset v(xtop.vg)={ns_vg}
.param ns_vref=2.10
.nodeset v(xtop.vref)={ns_vref}
.param ns_ibcmp=1.52
.nodeset v(xtop.ibcmp)={ns_ibcmp}
* pa_bias
.param ns_b_c1=2.51
.nodeset v(xtop.xbias.c1)={ns_b_c1}
.param ns_b_d1=2.67
.nodeset v(xtop.xbias.d1)={ns_b_d1}
.param ns_b_dq=1.80
.nodeset v(xtop.xbias.dq)={ns_b_dq}
.param ns_b_f1=2.52
.nodeset v(xtop.xbias.f1)={ns_b_f1}
.param ns_b_gb=0.74
.nodeset v(xtop.xbias.gb)={ns_b_gb}
.param ns_b_holdh=0.00
.nodeset v(xtop.xbias.holdh)={ns_b_holdh}
.param ns_b_iux=2.85
.nodeset v(xtop.xbias.iux)={ns_b_iux}
.param ns_b_lb=1.73
.nodeset v(xtop.xbias.lb)={ns_b_lb}
.param ns_b_n1=2.65
.nodeset v(xtop.xbias.n1)={ns_b_n1}
.param ns_b_n1s=2.95
.nodeset v(xtop.xbias.n1s)={ns_b_n1s}
.param ns_b_nv=0.86
.nodeset v(xtop.xbias.nv)={ns_b_nv}
.param ns_b_nvb=0.00
.nodeset v(xtop.xbias.nvb)={ns_b_nvb}
.param ns_b_nvd=3.10
.nodeset v(xtop.xbias.nvd)={ns_b_nvd}
.param ns_b_okh=3.30
.nodeset v(xtop.xbias.okh)={ns_b_okh}
.param ns_b_okl=0.01
.nodeset v(xtop.xbias.okl)={ns_b_okl}
.param ns_b_pb=1.81
.nodeset v(xtop.xbias.pb)={ns_b_pb}
.param ns_b_pcas=1.05
.nodeset v(xtop.xbias.pcas)={ns_b_pcas}
.param ns_b_pcasc=1.05
.nodeset v(xtop.xbias.pcasc)={ns_b_pcasc}
.param ns_b_ra=1.07
.nodeset v(xtop.xbias.ra)={ns_b_ra}
.param ns_b_rax=2.85
.nodeset v(xtop.xbias.rax)={ns_b_rax}
.param ns_b_rb=2.38
.nodeset v(xtop.xbias.rb)={ns_b_rb}
.param ns_b_rbx=2.86
.nodeset v(xtop.xbias.rbx)={ns_b_rbx}
.param ns_b_relh=3.30
.nodeset v(xtop.xbias.relh)={ns_b_relh}
.param ns_b_rr=1.47
.nodeset v(xtop.xbias.rr)={ns_b_rr}
.param ns_b_sc1=3.08
.nodeset v(xtop.xbias.sc1)={ns_b_sc1}
.param ns_b_sd=3.08
.nodeset v(xtop.xbias.sd)={ns_b_sd}
.param ns_b_sf1=3.08
.nodeset v(xtop.xbias.sf1)={ns_b_sf1}
.param ns_b_st=0.01
.nodeset v(xtop.xbias.st)={ns_b_st}
.param ns_b_sv1=3.08
.nodeset v(xtop.xbias.sv1)={ns_b_sv1}
.param ns_b_tq=0.27
.nodeset v(xtop.xbias.tq)={ns_b_tq}
.param ns_b_vca=2.09
.nodeset v(xtop.xbias.vca)={ns_b_vca}
.param ns_b_vcl=0.63
.nodeset v(xtop.xbias.vcl)={ns_b_vcl}
.param ns_b_vdiv=2.8
.nodeset v(xtop.xbias.vdiv)={ns_b_vdiv}
.param ns_b_vf=0.74
.nodeset v(xtop.xbias.vf)={ns_b_vf}
.param ns_b_vgn=2.91
.nodeset v(xtop.xbias.vgn)={ns_b_vgn}
.param ns_b_vgp=0.67
.nodeset v(xtop.xbias.vgp)={ns_b_vgp}
.param ns_b_vx=2.10
.nodeset v(xtop.xbias.vx)={ns_b_vx}
.param ns_b_y=0.01
.nodeset v(xtop.xbias.y)={ns_b_y}
* pa_ota
.param ns_o_d2=2.03
.nodeset v(xtop.xota.d2)={ns_o_d2}
.param ns_o_o1=1.98
.nodeset v(xtop.xota.o1)={ns_o_o1}
.param ns_o_o2=1.88
.nodeset v(xtop.xota.o2)={ns_o_o2}
.param ns_o_oz=1.98
.nodeset v(xtop.xota.oz)={ns_o_oz}
.param ns_o_pbn=1.77
.nodeset v(xtop.xota.pbn)={ns_o_pbn}
.param ns_o_sl=3.23
.nodeset v(xtop.xota.sl)={ns_o_sl}
.param ns_o_tail=0.75
.nodeset v(xtop.xota.tail)={ns_o_tail}
.param ns_o_vcl=1.14
.nodeset v(xtop.xota.vcl)={ns_o_vcl}
.param ns_o_vkn=2.31
.nodeset v(xtop.xota.vkn)={ns_o_vkn}
.param ns_o_vlim=1.08
.nodeset v(xtop.xota.vlim)={ns_o_vlim}
* pa_comp. Its nets were left free at first, so as not to steer the trim
* search's decision; free, they made most of the search's operating points
* fall back to gmin stepping (ff_hot: 4 of 6). The decision is the
* comparator's DC solution, which a guess does not choose: the drift bench
* found the same codes as with the nets free at every corner and in its 60
* mismatch samples (docs/design-notes.md, "The CI machine's 30 minutes,
* again").
.param ns_c_o1=2.48
.nodeset v(xtop.xcmp.o1)={ns_c_o1}
.param ns_c_o2=0.00
.nodeset v(xtop.xcmp.o2)={ns_c_o2}
.param ns_c_o3=3.30
.nodeset v(xtop.xcmp.o3)={ns_c_o3}
.param ns_c_so=0.20
.nodeset v(xtop.xcmp.so)={ns_c_so}
.param ns_c_sr=0.20
.nodeset v(xtop.xcmp.sr)={ns_c_sr}
