* part of the deck assembly test
.model logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic.vvp"])
rpart a b 1k
