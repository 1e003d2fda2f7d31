// The pllmeas command line, callable in-process for tests.
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// Arguments exclude the program name. Returns the process exit status.
int run_pllmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace meas
