add_test(NAME bench_values COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_bench_values.py)
add_test(NAME setup_hold_bench COMMAND python3 ${CMAKE_SOURCE_DIR}/tests/test_setup_hold_bench.py)
set_tests_properties(setup_hold_bench PROPERTIES TIMEOUT 300)
