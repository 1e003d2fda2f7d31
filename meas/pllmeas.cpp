#include <iostream>
#include <string>
#include <vector>

#include "commands.h"

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return meas::run_pllmeas(arguments, std::cout, std::cerr);
}
