add_test(NAME chain_timing COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_chain_timing.py)
