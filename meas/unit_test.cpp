#include "unit_test.h"

#include <exception>
#include <iostream>
#include <map>
#include <vector>

namespace unit_test {

namespace {

struct Entry {
    const char* name;
    void (*body)();
};

std::vector<Entry>& registry()
{
    static std::vector<Entry> entries;
    return entries;
}

std::map<std::string, std::string>& options()
{
    static std::map<std::string, std::string> values;
    return values;
}

}  // namespace

void add(const char* name, void (*body)())
{
    registry().push_back({name, body});
}

void fail(const std::string& message, const char* file, int line)
{
    throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + message};
}

const std::string& option(const std::string& name)
{
    return options()[name];
}

}  // namespace unit_test

int main(int argc, char** argv)
{
    for (int index = 1; index < argc; index += 2) {
        const std::string name = argv[index];
        if (name.rfind("--", 0) != 0 || index + 1 == argc) {
            std::cerr << "usage: " << argv[0] << " [--name value]...\n";
            return 2;
        }
        unit_test::options()[name.substr(2)] = argv[index + 1];
    }

    int passed = 0;
    int failed = 0;
    for (const auto& entry : unit_test::registry()) {
        try {
            entry.body();
            ++passed;
        } catch (const unit_test::Failure& failure) {
            ++failed;
            std::cout << "FAIL " << entry.name << ": " << failure.message << '\n';
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << entry.name << ": unexpected exception: " << error.what() << '\n';
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
