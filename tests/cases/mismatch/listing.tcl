# the 'show m : vth id gm' part of ngspice's output for [::bitsiz::mismatch::deck 1 1],
# and the count of devices and the figures of x1 and xref13 copied from it
output {
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x13.msky130_fd_pr__ m.xref13.msky130_fd_p m.x12.msky130_fd_pr__
      model   x13:plowvt_model.23 xref13:plowvt_model.2   x12:plowvt_model.24
        vth              0.402866              0.407296               0.39473
         id           4.34939e-07           4.24699e-07           9.96545e-07
         gm            2.9628e-06           2.92506e-06           6.51784e-06

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xref12.msky130_fd_p m.x11.msky130_fd_pr__ m.xref11.msky130_fd_p
      model xref12:plowvt_model.2   x11:plowvt_model.25 xref11:plowvt_model.2
        vth               0.41093              0.372339              0.383257
         id           9.15298e-07           1.27238e-06           1.20247e-06
         gm           6.22861e-06           8.31072e-06           8.06799e-06

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x10.msky130_fd_pr__ m.xref10.msky130_fd_p m.x9.msky130_fd_pr__p
      model   x10:plowvt_model.26 xref10:plowvt_model.2    x9:plowvt_model.27
        vth              0.379132              0.380648              0.330847
         id           1.82985e-06           1.81542e-06           3.92723e-06
         gm           1.21824e-05           1.21323e-05           2.45857e-05

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xref9.msky130_fd_pr m.x8.msky130_fd_pr__p m.xref8.msky130_fd_pr
      model xref9:plowvt_model.27    x8:plowvt_model.28 xref8:plowvt_model.28
        vth              0.334875              0.265685              0.282942
         id           3.85198e-06           6.54482e-06           6.06693e-06
         gm           2.43541e-05           3.75622e-05           3.62452e-05

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x7.msky130_fd_pr__n m.xref7.msky130_fd_pr m.x6.msky130_fd_pr__n
      model    x7:nlowvt_model.27 xref7:nlowvt_model.27    x6:nlowvt_model.28
        vth               0.47891              0.466286              0.473027
         id           4.95708e-06           5.37771e-06           7.38378e-06
         gm           3.17803e-05           3.31413e-05           4.50161e-05

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xref6.msky130_fd_pr m.x5.msky130_fd_pr__n m.xref5.msky130_fd_pr
      model xref6:nlowvt_model.28    x5:nlowvt_model.28 xref5:nlowvt_model.28
        vth               0.47574              0.491293              0.494257
         id           7.25982e-06           1.13088e-05           1.11048e-05
         gm           4.46328e-05           6.88575e-05           6.82495e-05

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x4.msky130_fd_pr__n m.xref4.msky130_fd_pr m.x3.msky130_fd_pr__n
      model    x4:nlowvt_model.29 xref4:nlowvt_model.29    x3:nlowvt_model.30
        vth               0.53598              0.531592              0.591334
         id           2.25105e-05           2.31053e-05           4.28638e-05
         gm           0.000137817           0.000139443            0.00025211

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xref3.msky130_fd_pr m.x2.msky130_fd_pr__n m.xref2.msky130_fd_pr
      model xref3:nlowvt_model.30    x2:nlowvt_model.31 xref2:nlowvt_model.31
        vth              0.584864              0.597909              0.589444
         id           4.44154e-05           5.32151e-05           5.58691e-05
         gm           0.000255203           0.000339742            0.00034381

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.msky130_fd_pr__n m.xref1.msky130_fd_pr
      model    x1:nlowvt_model.32 xref1:nlowvt_model.32
        vth              0.631063              0.619925
         id           6.91251e-05           7.32667e-05
         gm           0.000394449           0.000399718
}
expected {26 {0.631063 6.91251e-05 0.000394449} {0.407296 4.24699e-07 2.92506e-06}}
