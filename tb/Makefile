# tb

.PHONY: all logic

all: logic

# Run both Icarus benches
logic:
	./run_logic.sh
