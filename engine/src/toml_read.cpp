#include "agave/toml_read.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <vector>

namespace agave {

toml::table parse_toml_file(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto& where = error.source().begin;
        throw std::runtime_error(path + ":" + std::to_string(where.line) + ": " + std::string(error.description()));
    }
}

toml::node_view<const toml::node> Reader::at(const std::string& key) const
{
    return table_.at_path(key);
}

void Reader::fail(const std::string& key, const std::string& what) const
{
    throw std::runtime_error(where_ + ": " + key + " " + what);
}

bool Reader::has(const std::string& key) const
{
    return static_cast<bool>(at(key));
}

double Reader::number(const std::string& key) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    if (auto value = node.value_exact<double>())
        return *value;
    if (auto value = node.value_exact<int64_t>())
        return static_cast<double>(*value);
    fail(key, "is not a number");
}

Coord Reader::length(const std::string& key) const
{
    const double um = number(key);
    try {
        return to_dbu(um, key);
    } catch (const std::exception& error) {
        throw std::runtime_error(where_ + ": " + error.what());
    }
}

Coord Reader::length(const std::string& table, const std::string& key) const
{
    const toml::table* inner = table_[table].as_table();
    if (!inner)
        fail(table, "is missing");
    const toml::node* node = inner->get(key);
    if (!node)
        fail(table + "." + key, "is missing");
    double um = 0;
    if (auto value = node->value_exact<double>())
        um = *value;
    else if (auto value = node->value_exact<int64_t>())
        um = static_cast<double>(*value);
    else
        fail(table + "." + key, "is not a number");
    try {
        return to_dbu(um, table + "." + key);
    } catch (const std::exception& error) {
        throw std::runtime_error(where_ + ": " + error.what());
    }
}

int Reader::count(const std::string& key) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    auto value = node.value_exact<int64_t>();
    if (!value)
        fail(key, "is not a whole number");
    return static_cast<int>(*value);
}

std::string Reader::text(const std::string& key) const
{
    auto node = at(key);
    if (!node)
        fail(key, "is missing");
    auto value = node.value_exact<std::string>();
    if (!value)
        fail(key, "is not a string");
    return *value;
}

std::string Reader::text_or(const std::string& key, const std::string& fallback) const
{
    return has(key) ? text(key) : fallback;
}

void Reader::refuse_unknown(std::initializer_list<const char*> known) const
{
    std::vector<std::string> names(known.begin(), known.end());
    for (const auto& [key, node] : table_) {
        if (std::find(names.begin(), names.end(), std::string(key.str())) == names.end())
            fail(std::string(key.str()), "is not a known key");
    }
}

}  // namespace agave
