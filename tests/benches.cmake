add_test(NAME read_bench COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_read_bench.py)
add_test(NAME dmux4_benches COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_dmux4_benches.py)
