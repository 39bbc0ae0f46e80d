# Model stuck after reset at ff_hot

The first model_agreement run at ff_hot gave a model mean of +1 against 0.508 on transistors. The input integrates on x1 through reset, and at the first strobe the transistor run holds x1 = 1.12 V and y = 1.26 V. The model's gm-C curve was x1 (1 + cubic x1^2), fitted over +-0.4 V, and at ff_hot the cubic term of -0.69 folds it back to zero near 1.2 V and negative beyond. The loop lost its sign there, and with y free to grow past any swing it never came back.

The gm-C's curve is now knee tanh(x1 / knee) with the same cubic term (knee 0.69 V at ff_hot), its output clips at the swing that fit_gmc.sp measures (1.16 V at ff_hot), and the first integrator's fitted error polynomials hold their edge value beyond the fitted span of x1. Fitted again on the same runs, the three corners agree within 0.78 % FS, and the model's SNDR at -6 dBFS moved by 0.6 dB or less, about the spread between seeds.
