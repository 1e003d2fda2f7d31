MAKEFLAGS += --no-print-directory

.PHONY: all test
all test:
	@./run.sh
