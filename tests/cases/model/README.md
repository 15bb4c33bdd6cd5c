Inputs of the model's tests (tests/test_model_fit.py, tests/test_model_meas.py)
and of its load check (mk/model.mk), written by hand for them.
- load.cir: one pa_stage instance at its default quiescent point; `make model`
  checks that it carries 12 mA.
- garbled.dat: a record whose third row holds a number with a comma in it.
- ac.dat: an ac table as ngspice's wrdata writes a complex v(rfout) (two
  columns under one name), at 434, 651 and 868 MHz: 0.5 x 10^(G/20) at some
  phase, G = 11.6, 11.7 and 11.8 dB.
- short.dat: a model-chain record of 10 ns at 868 MHz, too short for the
  three windows that every RF figure is read over.
