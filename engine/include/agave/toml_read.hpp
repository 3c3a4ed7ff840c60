#pragma once

#include <initializer_list>
#include <string>

#include <toml++/toml.hpp>

#include "agave/geometry.hpp"

namespace agave {

toml::table parse_toml_file(const std::string& path);

// Reads dotted keys of one table and names the file and key in every error.
class Reader {
public:
    Reader(const toml::table& table, std::string where) : table_(table), where_(std::move(where)) {}

    Coord length(const std::string& key) const;
    Coord length(const std::string& table, const std::string& key) const;
    double number(const std::string& key) const;
    int count(const std::string& key) const;
    std::string text(const std::string& key) const;
    std::string text_or(const std::string& key, const std::string& fallback) const;
    bool has(const std::string& key) const;
    void refuse_unknown(std::initializer_list<const char*> known) const;

private:
    toml::node_view<const toml::node> at(const std::string& key) const;
    [[noreturn]] void fail(const std::string& key, const std::string& what) const;

    const toml::table& table_;
    std::string where_;
};

}  // namespace agave
