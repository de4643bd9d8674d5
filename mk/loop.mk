.PHONY: loop-corners

# the loop benches compare the transistor step with the model's
model: $(BIN)/dpc_model

# both loop benches at the slow and fast corners, about 40 CPU minutes a corner
loop-corners: model rtl
	for corner in slow fast; do \
	  signoff sim $(CONFIG) loop_settle --corner $$corner; \
	  signoff sim $(CONFIG) loop_tran --corner $$corner; \
	done
